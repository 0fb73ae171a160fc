* Offset search logic, co-simulated in Icarus
* Built by make build. Needs the parameter vdd.

.subckt search_logic clk rst_n en cmp code0 code1 code2 code3 code4 code5 cal done clipped

* inputs at half the supply
ato_logic [clk rst_n en cmp] [dclk drst den dcmp] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* clock to output of a kit flop
alogic [dclk drst den dcmp] [dc5 dc4 dc3 dc2 dc1 dc0 dcal ddone dclip] search
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/offset_search.vvp"] delay=400p

* output drivers
afrom_logic [dc5 dc4 dc3 dc2 dc1 dc0 dcal ddone dclip] [a5 a4 a3 a2 a1 a0 acal adone aclip] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
r5 a5 code5 500
r4 a4 code4 500
r3 a3 code3 500
r2 a2 code2 500
r1 a1 code1 500
r0 a0 code0 500
rcal acal cal 500
rdone adone done 500
rclip aclip clipped 500
.ends search_logic
