lanta_ctrl co-simulation smoke test

* bridges and controller
.model adc_logic adc_bridge in_low={0.3*vdd_logic} in_high={0.7*vdd_logic} rise_delay=10p fall_delay=10p
.model dac_logic dac_bridge out_low=0 out_high={vdd_logic} t_rise=50p t_fall=50p
.model ctrl_model d_cosim simulation="$ROOT/build/ctrl/lanta_ctrl_cosim.so" delay=100p

aadc [clk_ref rst_n gain_sel0 0 0 0 addr2 addr3
+     wdata0 0 wdata2 0 0 0 0 0 0 0 0 0 0 0 0 0 we
+     logic_high logic_high logic_high logic_high logic_high logic_high logic_high logic_high logic_high
+     q_late q_late q_late 0 0 0 0
+     done logic_high winb 0 0]
+    [d_clk_ref d_rst_n d_gain_sel0 d_gain_sel1 d_addr0 d_addr1 d_addr2 d_addr3
+     d_wdata0 d_wdata1 d_wdata2 d_wdata3 d_wdata4 d_wdata5 d_wdata6 d_wdata7
+     d_wdata8 d_wdata9 d_wdata10 d_wdata11 d_wdata12 d_wdata13 d_wdata14 d_wdata15 d_we
+     d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11 d_q12 d_q13 d_q14 d_q15
+     d_done d_wina d_winb d_ring_div d_cal_div] adc_logic

* the first node of each vector is bit 45 of din and bit 53 of dout
actrl [d_cal_div d_ring_div d_winb d_wina d_done
+      d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0
+      d_we
+      d_wdata15 d_wdata14 d_wdata13 d_wdata12 d_wdata11 d_wdata10 d_wdata9 d_wdata8
+      d_wdata7 d_wdata6 d_wdata5 d_wdata4 d_wdata3 d_wdata2 d_wdata1 d_wdata0
+      d_addr3 d_addr2 d_addr1 d_addr0
+      d_gain_sel1 d_gain_sel0 d_rst_n d_clk_ref]
+     [d_rdata15 d_rdata14 d_rdata13 d_rdata12 d_rdata11 d_rdata10 d_rdata9 d_rdata8
+      d_rdata7 d_rdata6 d_rdata5 d_rdata4 d_rdata3 d_rdata2 d_rdata1 d_rdata0
+      d_cal_fail d_cal_done d_valid d_over
+      d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+      d_ringf d_ringp d_ring16 d_ring8
+      d_cal_code10 d_cal_code9 d_cal_code8 d_cal_code7 d_cal_code6 d_cal_code5
+      d_cal_code4 d_cal_code3 d_cal_code2 d_cal_code1 d_cal_code0
+      d_com d_launch d_sel_cal
+      d_setb4 d_setb3 d_setb2 d_setb1 d_setb0
+      d_seta4 d_seta3 d_seta2 d_seta1 d_seta0] ctrl_model

adac [d_seta0 d_seta1 d_seta2 d_seta3 d_seta4 d_setb0 d_setb1 d_setb2 d_setb3 d_setb4
+     d_sel_cal d_launch d_com
+     d_cal_code0 d_cal_code1 d_cal_code2 d_cal_code3 d_cal_code4 d_cal_code5
+     d_cal_code6 d_cal_code7 d_cal_code8 d_cal_code9 d_cal_code10
+     d_ring8 d_ring16 d_ringp d_ringf
+     d_code0 d_code1 d_code2 d_code3 d_code4 d_code5
+     d_over d_valid d_cal_done d_cal_fail
+     d_rdata0 d_rdata1 d_rdata2 d_rdata3 d_rdata4 d_rdata5 d_rdata6 d_rdata7
+     d_rdata8 d_rdata9 d_rdata10 d_rdata11 d_rdata12 d_rdata13 d_rdata14 d_rdata15]
+    [seta0 seta1 seta2 seta3 seta4 setb0 setb1 setb2 setb3 setb4
+     sel_cal launch com
+     cal_code0 cal_code1 cal_code2 cal_code3 cal_code4 cal_code5
+     cal_code6 cal_code7 cal_code8 cal_code9 cal_code10
+     ring8 ring16 ringp ringf
+     code0 code1 code2 code3 code4 code5
+     over valid cal_done cal_fail
+     rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7
+     rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15] dac_logic

* clock, reset and register writes
vclk clk_ref 0 pulse(0 {vdd_logic} 10n 50p 50p 9.95n 20n)
vrst rst_n 0 pwl(0 0 100n 0 100.05n {vdd_logic})
vhigh logic_high 0 {vdd_logic}

* SETTING[0] = 5 at the edge at 210 ns, CONTROL = 1 at 270 ns, then ADDR = 0xC for OFFSET[0]
vwe we 0 pwl(0 0 200n 0 200.05n {vdd_logic} 220n {vdd_logic} 220.05n 0
+            260n 0 260.05n {vdd_logic} 280n {vdd_logic} 280.05n 0)
vaddr2 addr2 0 pwl(0 0 190n 0 190.05n {vdd_logic} 240n {vdd_logic} 240.05n 0
+                  320n 0 320.05n {vdd_logic})
vaddr3 addr3 0 pwl(0 0 320n 0 320.05n {vdd_logic})
vwdata0 wdata0 0 pwl(0 0 190n 0 190.05n {vdd_logic} 300n {vdd_logic} 300.05n 0)
vwdata2 wdata2 0 pwl(0 0 190n 0 190.05n {vdd_logic} 240n {vdd_logic} 240.05n 0)

* target 1 from 4.5 us
vgain gain_sel0 0 pwl(0 0 4.5u 0 4.50005u {vdd_logic})

* stand-in for the amplifier and delay line
* Q holds 9 ones in the offset step and 12 in measure mode, and IN1 is far ahead from 4.1 to 4.5 us
vqlate q_late 0 pwl(0 0 3u 0 3.00005u {vdd_logic})
vwinb winb 0 pwl(0 0 4.1u 0 4.10005u {vdd_logic} 4.5u {vdd_logic} 4.50005u 0)
vhit hit 0 pulse(0 {vdd_logic} 3.2u 50p 50p 60n 200n)
bdone done_source 0 v = v(sel_cal) > {0.5*vdd_logic} ? v(launch) : v(hit)
rdone done_source done 5k
cdone done 0 200f

* bus values
bseta seta_value 0 v = (v(seta0) + 2*v(seta1) + 4*v(seta2) + 8*v(seta3) + 16*v(seta4)) / {vdd_logic}
bsetb setb_value 0 v = (v(setb0) + 2*v(setb1) + 4*v(setb2) + 8*v(setb3) + 16*v(setb4)) / {vdd_logic}
bcode code_value 0 v = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4)
+                       - 32*v(code5)) / {vdd_logic}
bcal cal_code_value 0 v = (v(cal_code0) + 2*v(cal_code1) + 4*v(cal_code2) + 8*v(cal_code3)
+                          + 16*v(cal_code4) + 32*v(cal_code5) + 64*v(cal_code6) + 128*v(cal_code7)
+                          + 256*v(cal_code8) + 512*v(cal_code9) + 1024*v(cal_code10)) / {vdd_logic}
bring ring_value 0 v = (v(ring8) + v(ring16) + v(ringp) + v(ringf)) / {vdd_logic}
brdata rdata_value 0 v = (v(rdata0) + 2*v(rdata1) + 4*v(rdata2) + 8*v(rdata3) + 16*v(rdata4)
+                         + 32*v(rdata5) + 64*v(rdata6) + 128*v(rdata7) + 256*v(rdata8)
+                         + 512*v(rdata9) + 1024*v(rdata10) + 2048*v(rdata11) + 4096*v(rdata12)
+                         + 8192*v(rdata13) + 16384*v(rdata14) - 32768*v(rdata15)) / {vdd_logic}

.save v(seta_value) v(setb_value) v(code_value) v(cal_code_value) v(ring_value) v(rdata_value)
+     v(seta1) v(launch) v(sel_cal) v(com) v(over) v(valid) v(cal_done) v(cal_fail)

.tran 1n 7.2u

* reset state before the first clock edge
.meas tran sel_cal_reset find par('v(sel_cal) / vdd_logic') at=5n

* offset step
.meas tran seta find v(seta_value) at=2.5u
.meas tran setb find v(setb_value) at=2.5u
.meas tran com_offset find par('v(com) / vdd_logic') at=2.5u
.meas tran cal_code find v(cal_code_value) at=2.5u
.meas tran settle trig v(seta1) val={0.5*vdd_logic} rise=1 targ v(launch) val={0.5*vdd_logic} rise=1
.meas tran cal_done_time when v(cal_done) = {0.5*vdd_logic} rise=1
.meas tran cal_done find par('v(cal_done) / vdd_logic') at=3.3u
.meas tran cal_fail find par('v(cal_fail) / vdd_logic') at=3.3u
.meas tran offset find v(rdata_value) at=3.3u

* measure mode, 2 * 12 - 16 - 2 = 6
.meas tran sel_cal_measure find par('v(sel_cal) / vdd_logic') at=3.3u
.meas tran valid_first find par('v(valid) / vdd_logic') at=3.3u
.meas tran code find v(code_value) at=3.95u
.meas tran valid find par('v(valid) / vdd_logic') at=3.95u
.meas tran over find par('v(over) / vdd_logic') at=3.95u
.meas tran code_over find v(code_value) at=4.4u
.meas tran over_far find par('v(over) / vdd_logic') at=4.4u

* change to target 1, whose setting and offset are 0
.meas tran valid_switch find par('v(valid) / vdd_logic') at=4.8u
.meas tran sel_cal_switch find par('v(sel_cal) / vdd_logic') at=4.8u
.meas tran seta_switch find v(seta_value) at=4.8u
.meas tran code_target1 find v(code_value) at=7.1u
.meas tran valid_target1 find par('v(valid) / vdd_logic') at=7.1u
.meas tran rings find v(ring_value) at=7.1u

.end
