* ==============================================================================
* adc_core.spice    four stages, flash, clocking and decoupling
* ==============================================================================

.include stage.spice
.include flash.spice

.subckt adc_core VINP VINN VREFP VREFN CLK EN
+ TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0
+ TRIM3_3 TRIM3_2 TRIM3_1 TRIM3_0 TRIM4_3 TRIM4_2 TRIM4_1 TRIM4_0
+ D1UP D1DN D2UP D2DN D3UP D3DN D4UP D4DN FLOW FMID FHIGH ENR VDDA VSSA

* clocking and reset level
xphase CLK EN P1 P1E P2 P2E STB1 STB2 DL1 DL2 AMP1 AMP2 ENR VDDA VSSA phase_gen
xvcmi  VCMI P1 P2 ENR VREFP VREFN VDDA VSSA vcmi_gen

* odd stages amplify in P2, even stages in P1
xstage1 VINP VINN R1P R1N VCMI VREFP VREFN P1 P1E P2 STB1 DL1 AMP1
+ TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 D1UP D1DN VDDA VSSA stage
xstage2 R1P R1N R2P R2N VCMI VREFP VREFN P2 P2E P1 STB2 DL2 AMP2
+ TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 D2UP D2DN VDDA VSSA stage
xstage3 R2P R2N R3P R3N VCMI VREFP VREFN P1 P1E P2 STB1 DL1 AMP1
+ TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3 D3UP D3DN VDDA VSSA stage
xstage4 R3P R3N R4P R4N VCMI VREFP VREFN P2 P2E P1 STB2 DL2 AMP2
+ TRIM4_0 TRIM4_1 TRIM4_2 TRIM4_3 D4UP D4DN VDDA VSSA stage
xflash  R4P R4N VCMI VREFP VREFN P1 P1E STB1 DL1 FLOW FMID FHIGH VDDA VSSA flash

* supply and reference decoupling, 22 pF of MIM each
* The references come through the bench's 50 ohm, and each DAC step draws up
* to 0.1 pC from them while the amplifiers run.
xdecouple   VDDA  VSSA cap_cmim w=70u l=70u m=3
xdecouple_p VREFP VSSA cap_cmim w=70u l=70u m=3
xdecouple_n VREFN VSSA cap_cmim w=70u l=70u m=3

.ends adc_core
