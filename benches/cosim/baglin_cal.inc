* baglin_cal through d_cosim
* needs: .param vdd, nodes clk rst_n cmp, and baglin_cal_cosim.so (make rtl) in the run folder

* inputs: one threshold at vdd/2, no unknown band
.model baglin_cal_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=10p fall_delay=10p
abaglin_cal_in [clk rst_n cmp] [baglin_cal_clk baglin_cal_rst_n baglin_cal_cmp] baglin_cal_adc

* controller: d_in clk rst_n cmp
* d_out code[4:0] pre step half phase chop strobe pd done
* Verilator, not Icarus: Icarus's ivlng runs vvp in a thread of its own, and after a reset the
* two threads deadlocked now and then (both waiting on their condition variables)
.model baglin_cal_dut d_cosim simulation="./baglin_cal_cosim.so" delay=50p
abaglin_cal [baglin_cal_clk baglin_cal_rst_n baglin_cal_cmp]
+ [baglin_cal_c4 baglin_cal_c3 baglin_cal_c2 baglin_cal_c1 baglin_cal_c0
+ baglin_cal_pre baglin_cal_step baglin_cal_half baglin_cal_phase baglin_cal_chop
+ baglin_cal_strobe baglin_cal_pd baglin_cal_done]
+ baglin_cal_dut

* outputs: 0 V / vdd, 0.1 ns edges, each into one cell input
.model baglin_cal_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=100p t_fall=100p
abaglin_cal_out
+ [baglin_cal_c4 baglin_cal_c3 baglin_cal_c2 baglin_cal_c1 baglin_cal_c0
+ baglin_cal_pre baglin_cal_step baglin_cal_half baglin_cal_phase baglin_cal_chop
+ baglin_cal_strobe baglin_cal_pd baglin_cal_done]
+ [dcode4 dcode3 dcode2 dcode1 dcode0 dpre dstep dhalf dphase dchop dstrobe dpd ddone]
+ baglin_cal_dac
