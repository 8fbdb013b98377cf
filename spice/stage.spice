* ==============================================================================
* stage.spice    one 1.5-bit pipeline stage, the drawn core
* ==============================================================================

.subckt stage VINP VINN OUTP OUTN VCMI VREFP VREFN TRK SMP FLIP STB DL AMP
+ T0 T1 T2 T3 DUP DDN VDDA VSSA

* sampling network
xsp  VINP TOPP VCMI BP1 BP2 BP3 BP4 BPF BKP TRK SMP VDDA VSSA sample_switch
xsn  VINN TOPN VCMI BN1 BN2 BN3 BN4 BNF BKN TRK SMP VDDA VSSA sample_switch
xcap TOPP TOPN BP1 BP2 BP3 BP4 BPF BN1 BN2 BN3 BN4 BNF VSSA mdac_caps

* residue amplifier and reference switches
xamp TOPP TOPN OUTP OUTN AMP T0 T1 T2 T3 VDDA VSSA csamp
xdac BP1 BP2 BP3 BP4 BPF BN1 BN2 BN3 BN4 BNF OUTP OUTN VREFP VREFN DUP DDN DL FLIP
+ VDDA VSSA dac_switches

* sub-ADC at +Vref/4 and -Vref/4
xhigh BKP BKN VREFN VREFP VREFN VREFN VREFN TRK SMP STB DL DUP high_down VDDA VSSA strongarm
xlow  BKP BKN VREFN VREFN VREFN VREFP VREFN TRK SMP STB DL low_up DDN VDDA VSSA strongarm

.ends stage
