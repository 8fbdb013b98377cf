* ==============================================================================
* adc.spice    macro top: analog core and conversion logic
* ==============================================================================

* The logic runs in Icarus through d_cosim. Each deck that uses this file
* defines the model conv_ctrl_logic with the path of the compiled logic,
* which ngspice cannot take relative to this file.

.include adc_core.spice

.subckt adc VINP VINN VREFP VREFN CLK EN
+ TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0
+ TRIM3_3 TRIM3_2 TRIM3_1 TRIM3_0 TRIM4_3 TRIM4_2 TRIM4_1 TRIM4_0
+ DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 VALID VDDA VSSA

xcore VINP VINN VREFP VREFN CLK EN
+ TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0
+ TRIM3_3 TRIM3_2 TRIM3_1 TRIM3_0 TRIM4_3 TRIM4_2 TRIM4_1 TRIM4_0
+ D1UP D1DN D2UP D2DN D3UP D3DN D4UP D4DN FLOW FMID FHIGH ENR VDDA VSSA adc_core

* analog to logic levels
* One threshold, so that no edge passes through an unknown state, which
* Verilog would count as a second edge. The logic nodes carry their own
* names because SPICE names ignore case, and a logic node spelt like its
* analog source would be the same node.
aread [CLK ENR D1UP D1DN D2UP D2DN D3UP D3DN D4UP D4DN FLOW FMID FHIGH]
+ [clock_bit enable_bit d1up_bit d1dn_bit d2up_bit d2dn_bit d3up_bit d3dn_bit d4up_bit d4dn_bit
+ flow_bit fmid_bit fhigh_bit] logic_in
.model logic_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p

* conversion control
alogic [clock_bit enable_bit d1up_bit d1dn_bit d2up_bit d2dn_bit d3up_bit d3dn_bit d4up_bit d4dn_bit
+ flow_bit fmid_bit fhigh_bit]
+ [DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 VALID] conv_ctrl_logic

.ends adc
