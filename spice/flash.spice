* ==============================================================================
* flash.spice    2-bit back-end flash behind stage 4
* ==============================================================================

* The sampling capacitors of a stage stay in place as load, so that stage 4
* drives the same input as stages 1 to 3.
.subckt flash VINP VINN VCMI VREFP VREFN TRK SMP STB DL FLOW FMID FHIGH VDDA VSSA

* sampling network and load
xsp  VINP TOPP VCMI BP1 BP2 BP3 BP4 BPF BKP TRK SMP VDDA VSSA sample_switch
xsn  VINN TOPN VCMI BN1 BN2 BN3 BN4 BNF BKN TRK SMP VDDA VSSA sample_switch
xcap TOPP TOPN BP1 BP2 BP3 BP4 BPF BN1 BN2 BN3 BN4 BNF VSSA mdac_caps

* comparators at -Vref/2, 0 and +Vref/2
xlow  BKP BKN VREFP VREFN VREFN VREFP VREFN TRK SMP STB DL FLOW low_down VDDA VSSA strongarm
xmid  BKP BKN VREFN VREFN VREFN VREFN VREFN TRK SMP STB DL FMID mid_down VDDA VSSA strongarm
xhigh BKP BKN VREFN VREFP VREFP VREFN VREFN TRK SMP STB DL FHIGH high_down VDDA VSSA strongarm

.ends flash
