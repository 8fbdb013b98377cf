* ==============================================================================
* trim.spice    tail-resistor codes of the four stages
* ==============================================================================
* Written by make trim (ammonite/trim.py), which chooses each code at tt for a
* held residue common mode of 0.6 V, stage 1 first.

vtrim1_3 TRIM1_3 VDDA 0
vtrim1_2 TRIM1_2 VDDA 0
vtrim1_1 TRIM1_1 VSSA 0
vtrim1_0 TRIM1_0 VDDA 0
vtrim2_3 TRIM2_3 VDDA 0
vtrim2_2 TRIM2_2 VDDA 0
vtrim2_1 TRIM2_1 VSSA 0
vtrim2_0 TRIM2_0 VDDA 0
vtrim3_3 TRIM3_3 VDDA 0
vtrim3_2 TRIM3_2 VDDA 0
vtrim3_1 TRIM3_1 VSSA 0
vtrim3_0 TRIM3_0 VSSA 0
vtrim4_3 TRIM4_3 VSSA 0
vtrim4_2 TRIM4_2 VDDA 0
vtrim4_1 TRIM4_1 VDDA 0
vtrim4_0 TRIM4_0 VDDA 0
