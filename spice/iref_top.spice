* iref with its power-up trim search

.subckt iref_top VDD VSS CLK RST_N VREF IOUT DONE

x1 VDD VSS CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CAL_EN RAMP_RST VREF IOUT CMP iref_analog

* logic inputs
* The bridges switch at half the nominal supply and add 1 ns, the delay of
* the synchroniser's first flip-flop.
ain [CLK RST_N CMP] [clk_d rst_n_d cmp_d] sar_in
.model sar_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)

* trim search in Icarus
asar [clk_d rst_n_d cmp_d] [code5_d code4_d code3_d code2_d code1_d code0_d ramp_rst_d cal_en_d done_d] sar_logic
.model sar_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/sar/iref_sar_cosim.vvp"] delay=1n)

* logic outputs
* Each drives the gate of a leaf cell's input inverter; 1 ns edges.
aout [code5_d code4_d code3_d code2_d code1_d code0_d ramp_rst_d cal_en_d done_d]
+ [CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 RAMP_RST CAL_EN DONE] sar_out
.model sar_out dac_bridge(out_low=0 out_high={vdd} out_undef=0 input_load=1f t_rise=1n t_fall=1n)

.ends iref_top
