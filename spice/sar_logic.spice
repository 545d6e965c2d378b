* SAR logic through d_cosim and Verilator

.subckt sar_logic vdd vss clk rst_n decision sample preamp_en latch_clk
+ hold_cm8 hold_cm7 hold_cm6 hold_cm5 hold_cm4 hold_cm3 hold_cm2 hold_cm1 hold_cm0
+ up_p8 up_p7 up_p6 up_p5 up_p4 up_p3 up_p2 up_p1 up_p0
+ up_n8 up_n7 up_n6 up_n5 up_n4 up_n3 up_n2 up_n1 up_n0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid

* Estimated input pin loads
Cclk clk vss 2f
Crst_n rst_n vss 2f
Cdecision decision vss 2f

* Inputs
Ainputs [clk rst_n decision] [clk_d rst_n_d decision_d] logic_input

* Logic
* d_cosim drives its first output from bit 31 of the wrapper's vector.
Acore [clk_d rst_n_d decision_d]
+ [sample_d preamp_en_d latch_clk_d
+  hold_cm8_d hold_cm7_d hold_cm6_d hold_cm5_d hold_cm4_d hold_cm3_d hold_cm2_d hold_cm1_d hold_cm0_d
+  up_n8_d up_n7_d up_n6_d up_n5_d up_n4_d up_n3_d up_n2_d up_n1_d up_n0_d
+  data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d valid_d]
+ logic_core

* Outputs
Aoutputs
+ [sample_d preamp_en_d latch_clk_d
+  hold_cm8_d hold_cm7_d hold_cm6_d hold_cm5_d hold_cm4_d hold_cm3_d hold_cm2_d hold_cm1_d hold_cm0_d
+  up_n8_d up_n7_d up_n6_d up_n5_d up_n4_d up_n3_d up_n2_d up_n1_d up_n0_d
+  data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d valid_d]
+ [sample preamp_en latch_clk
+  hold_cm8 hold_cm7 hold_cm6 hold_cm5 hold_cm4 hold_cm3 hold_cm2 hold_cm1 hold_cm0
+  up_n8 up_n7 up_n6 up_n5 up_n4 up_n3 up_n2 up_n1 up_n0
+  data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid]
+ logic_output

* up_p is up_n through a bridge with its levels swapped, so the pair switches
* together with no gate delay between them.
Aup_p
+ [up_n8_d up_n7_d up_n6_d up_n5_d up_n4_d up_n3_d up_n2_d up_n1_d up_n0_d]
+ [up_p8 up_p7 up_p6 up_p5 up_p4 up_p3 up_p2 up_p1 up_p0]
+ logic_output_inverted

* Bridge timing
* The input bridge and d_cosim take the 0.3 ns delay of a sky130_fd_sc_hd
* buffer between them (0.05 + 0.15 ns), and the output ramp of 0.2 ns adds the
* last 0.1 ns at its midpoint. XSPICE would otherwise give each 1 ns.
.model logic_input adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=50p fall_delay=50p
.model logic_core d_cosim simulation="$ROOT/build/cosim/sar_logic_cosim.so"
+ delay=150p
.model logic_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=200p t_fall=200p
.model logic_output_inverted dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2}
+ t_rise=200p t_fall=200p

.ends sar_logic
