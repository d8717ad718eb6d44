* Sequencer cosimulation for the channel benches

* Bench clock and reset
* The clock feeds only the cosimulated logic, so it is a digital oscillator: rising edges at
* 2.56 ns and every 5 ns after, where a 100 ps analog pulse through the input bridge crossed.
* The analog pulse put four breakpoints in every period and doubled the run time of each bench.
vseq_clk_rate seq_clk_rate 0 1
aseq_clk seq_clk_rate seq_d_clk seq_clock
.model seq_clock d_osc cntl_array=[0 2] freq_array=[200e6 200e6] duty_cycle=0.5 init_phase=0
+ rise_delay=60p fall_delay=60p
vseq_rst seq_rst_n 0 pwl(0 0 {t_rst_release} 0 {t_rst_release + 100p} {vdd})

* Comparator outputs leave through a kit inverter load
xseq_q1 seq_q1_n q1 vdd 0 sg13g2_inv_1
xseq_q2 seq_q2_n q2 vdd 0 sg13g2_inv_1

* Into the logic
* The bench drives tp_request, which the serial includes hold idle.
aseq_in [seq_rst_n seq_q1_n seq_q2_n tp_request] [seq_d_rst_n seq_d_q1_n seq_d_q2_n seq_d_tp] seq_adc
.model seq_adc adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p

* The d_cosim lists map in order onto in[7:0] and out[26:0], top bit first
aseq [seq_d_clk seq_d_rst_n seq_d_q1_n seq_d_q2_n seq_d_sclk seq_d_sdata seq_d_load seq_d_tp]
+ [seq_d_timediff seq_d_ready seq_d_valid seq_d_cc seq_d_nul seq_d_fb seq_d_shr seq_d_clamp seq_d_clr
+ seq_d_code1_7 seq_d_code1_6 seq_d_code1_5 seq_d_code1_4 seq_d_code1_3 seq_d_code1_2 seq_d_code1_1 seq_d_code1_0
+ seq_d_code2_7 seq_d_code2_6 seq_d_code2_5 seq_d_code2_4 seq_d_code2_3 seq_d_code2_2 seq_d_code2_1 seq_d_code2_0
+ seq_d_rng seq_d_strobe]
+ seq_logic
* The outputs change 0.5 ns after each input event. With 10 ps, the analog solver could reject
* a step across that event and ask Icarus to go back in time, which stops the run.
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"] delay=500p

* Out of the logic
aseq_out [seq_d_timediff seq_d_ready seq_d_valid seq_d_cc seq_d_nul seq_d_fb seq_d_shr seq_d_clamp seq_d_clr
+ seq_d_strobe]
+ [seq_timediff seq_ready seq_valid seq_cc seq_nul seq_fb seq_shr seq_clamp seq_clr seq_strobe] seq_dac
aseq_config [seq_d_code1_7 seq_d_code1_6 seq_d_code1_5 seq_d_code1_4 seq_d_code1_3 seq_d_code1_2 seq_d_code1_1
+ seq_d_code1_0 seq_d_code2_7 seq_d_code2_6 seq_d_code2_5 seq_d_code2_4 seq_d_code2_3 seq_d_code2_2
+ seq_d_code2_1 seq_d_code2_0 seq_d_rng]
+ [seq_code1_7 seq_code1_6 seq_code1_5 seq_code1_4 seq_code1_3 seq_code1_2 seq_code1_1 seq_code1_0
+ seq_code2_7 seq_code2_6 seq_code2_5 seq_code2_4 seq_code2_3 seq_code2_2 seq_code2_1 seq_code2_0 seq_rng] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=100p t_fall=100p

* Kit buffers onto the named nodes
xseq_timediff timediff seq_timediff vdd 0 sg13g2_buf_2
xseq_ready ready seq_ready vdd 0 sg13g2_buf_2
xseq_valid valid seq_valid vdd 0 sg13g2_buf_2
xseq_cc cc seq_cc vdd 0 sg13g2_buf_4
xseq_nul nul seq_nul vdd 0 sg13g2_buf_4
xseq_fb fb seq_fb vdd 0 sg13g2_buf_4
xseq_shr shr seq_shr vdd 0 sg13g2_buf_4
xseq_clamp clamp seq_clamp vdd 0 sg13g2_buf_4
xseq_clr clr seq_clr vdd 0 sg13g2_buf_4
xseq_strobe strobe seq_strobe vdd 0 sg13g2_buf_2
xseq_code1_7 code1_7 seq_code1_7 vdd 0 sg13g2_buf_2
xseq_code1_6 code1_6 seq_code1_6 vdd 0 sg13g2_buf_2
xseq_code1_5 code1_5 seq_code1_5 vdd 0 sg13g2_buf_2
xseq_code1_4 code1_4 seq_code1_4 vdd 0 sg13g2_buf_2
xseq_code1_3 code1_3 seq_code1_3 vdd 0 sg13g2_buf_2
xseq_code1_2 code1_2 seq_code1_2 vdd 0 sg13g2_buf_2
xseq_code1_1 code1_1 seq_code1_1 vdd 0 sg13g2_buf_2
xseq_code1_0 code1_0 seq_code1_0 vdd 0 sg13g2_buf_2
xseq_code2_7 code2_7 seq_code2_7 vdd 0 sg13g2_buf_2
xseq_code2_6 code2_6 seq_code2_6 vdd 0 sg13g2_buf_2
xseq_code2_5 code2_5 seq_code2_5 vdd 0 sg13g2_buf_2
xseq_code2_4 code2_4 seq_code2_4 vdd 0 sg13g2_buf_2
xseq_code2_3 code2_3 seq_code2_3 vdd 0 sg13g2_buf_2
xseq_code2_2 code2_2 seq_code2_2 vdd 0 sg13g2_buf_2
xseq_code2_1 code2_1 seq_code2_1 vdd 0 sg13g2_buf_2
xseq_code2_0 code2_0 seq_code2_0 vdd 0 sg13g2_buf_2
xseq_rng rng seq_rng vdd 0 sg13g2_buf_2
