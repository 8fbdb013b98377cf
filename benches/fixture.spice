* ==============================================================================
* fixture.spice    supply, references, drive and the macro under test
* ==============================================================================

.include ../spice/leaves.spice
.include ../spice/adc.spice

.param vref_high=1.0 vref_low=0.2 input_cm=0.6

* supply through 1 ohm and 1 nH from each deck's vsupply
rsupply vsupply supply_mid 1
lsupply supply_mid VDDA 1n
vground VSSA 0 0

* references, clock, enable and input through 50 ohm
vref_p vref_p_source 0 {vref_high}
rref_p vref_p_source VREFP 50
vref_n vref_n_source 0 {vref_low}
rref_n vref_n_source VREFN 50
rclock clock_source CLK 50
renable enable_source EN 50
rinput_p input_p_source VINP 50
rinput_n input_n_source VINN 50

* macro, trimmed at tt
.include ../spice/trim.spice
xadc VINP VINN VREFP VREFN CLK EN
+ TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0
+ TRIM3_3 TRIM3_2 TRIM3_1 TRIM3_0 TRIM4_3 TRIM4_2 TRIM4_1 TRIM4_0
+ DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 VALID VDDA VSSA adc

* clock, enable and stage-1 sampling edge for the record
aprobe [CLK EN xadc.xcore.p1e] [dclk denable dsample] probe_in
.model probe_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
