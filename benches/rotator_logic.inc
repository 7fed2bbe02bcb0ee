* Logic view of the rotator for whole-filter runs, in place of its transistor netlist
* The RTL runs in Icarus (benches/rotator_logic.sv, compiled by measure/trim.py into the run folder as
* rotator_logic.vvp); the kit's buf_2 output drivers stay transistors, so the driver sees the kit's edges and
* drive. The inputs carry the pin loads of the synthesised netlist (typical Liberty): 16 flop clock pins,
* two reset pins on EN and one inverter on MODE. The view draws no supply current of its own, so the supply
* current row is read on the transistor view.
.subckt rotator CLK EN MODE S1 S2 S3 S4 T1 T2 T3 T4 T5 T6 T7 T8 T1O T3O T5O T7O MERGE SAMPLE VDD VSS

* 16 x 2.77 fF
cclk CLK VSS 44.3f
* 2 x 5.09 fF
cen EN VSS 10.2f
* 1 x 2.87 fF
cmode MODE VSS 2.87f

* thresholds at half the supply, the inputs coming from kit buffers with full swing; the bridge's own delay
* (1 ns by default) is cut to 1 ps
ain [CLK EN MODE] [clk_d en_d mode_d] rotator_in
.model rotator_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* the logic's output delay stands for the kit flop's clock to output and one gate of decode (0.22 to
* 0.26 ns at tt by the typical Liberty at a light load, 0.41 ns to the buffer's output in the ring bench),
* so the view's lines switch 0.42 ns after the clock edge at tt. A delay here, not in the RTL or the input
* bridge, also keeps ngspice's rejected steps from reaching behind the logic's time: with 1 ps here every
* few clocks printed a time reversal in the Icarus shim
alogic [clk_d en_d mode_d]
+ [s1_d s2_d s3_d s4_d t1_d t2_d t3_d t4_d t5_d t6_d t7_d t8_d t1o_d t3o_d t5o_d t7o_d merge_d sample_d]
+ rotator_logic
.model rotator_logic d_cosim simulation="ivlng" sim_args=["rotator_logic.vvp"] delay=300p

* the buffers' inputs switch in 100 ps, about a flop output's edge into one gate
aout [s1_d s2_d s3_d s4_d t1_d t2_d t3_d t4_d t5_d t6_d t7_d t8_d t1o_d t3o_d t5o_d t7o_d merge_d sample_d]
+ [s1_a s2_a s3_a s4_a t1_a t2_a t3_a t4_a t5_a t6_a t7_a t8_a t1o_a t3o_a t5o_a t7o_a merge_a sample_a]
+ rotator_out
.model rotator_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

xdrive_s1 S1 s1_a VDD VSS sg13g2_buf_2
xdrive_s2 S2 s2_a VDD VSS sg13g2_buf_2
xdrive_s3 S3 s3_a VDD VSS sg13g2_buf_2
xdrive_s4 S4 s4_a VDD VSS sg13g2_buf_2
xdrive_t1 T1 t1_a VDD VSS sg13g2_buf_2
xdrive_t2 T2 t2_a VDD VSS sg13g2_buf_2
xdrive_t3 T3 t3_a VDD VSS sg13g2_buf_2
xdrive_t4 T4 t4_a VDD VSS sg13g2_buf_2
xdrive_t5 T5 t5_a VDD VSS sg13g2_buf_2
xdrive_t6 T6 t6_a VDD VSS sg13g2_buf_2
xdrive_t7 T7 t7_a VDD VSS sg13g2_buf_2
xdrive_t8 T8 t8_a VDD VSS sg13g2_buf_2
xdrive_t1o T1O t1o_a VDD VSS sg13g2_buf_2
xdrive_t3o T3O t3o_a VDD VSS sg13g2_buf_2
xdrive_t5o T5O t5o_a VDD VSS sg13g2_buf_2
xdrive_t7o T7O t7o_a VDD VSS sg13g2_buf_2
xdrive_merge MERGE merge_a VDD VSS sg13g2_buf_2
xdrive_sample SAMPLE sample_a VDD VSS sg13g2_buf_2
.ends
