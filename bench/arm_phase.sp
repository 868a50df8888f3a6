LANTA capture at every phase of ARM: running clocks on both inputs, ARM stepped over one period
.param setting=62 period=1n skew=5p part=1 parts=8
.param codea={floor(setting/2)} codeb={setting-floor(setting/2)}

* the steps of one period are split into parts, each a run of its own with the reference arm
* first. Each later arm comes one step further into the clock period than the one before.
.param step=25p steps={floor(period/step/parts+0.5)} offset={(part-1)*steps*step} ramp=18.75p

* ARM stays high for a period, the opening and the slowest resolution, then low for 10 ns,
* one cycle of a 100 MHz CLK_REF, the least that the controller gives the amplifier to reset
.param resolve={setting > 31 ? 5.5n : 2n} arm_high={period+0.5n+resolve} arm_low=10n
.param arm_period={ceil((arm_high+arm_low)/period)*period+step} arm0=0.5n
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/tdl.spice
VDDA vdda 0 {vdd}
VLO lo 0 0

* clocks, 15 ps from 10 to 90 percent, IN1 first, through 50 ohm. For the reference they
* start 1 ns after ARM. Later they run from a period before each arm until two periods
* after it, by which time the pair is held, and rest while ARM is low, so that the reset
* takes few time steps.
.param first={arm0+1n} later={first+period*ceil(offset/period+1)-offset}
VC0 clk0 0 PULSE(0 {vdd} {first} {ramp} {ramp} {period/2-ramp} {period})
VC1 clk1 0 PULSE(0 {vdd} {first+skew} {ramp} {ramp} {period/2-ramp} {period})
VC2 clk2 0 PULSE(0 {vdd} {later} {ramp} {ramp} {period/2-ramp} {period})
VC3 clk3 0 PULSE(0 {vdd} {later+skew} {ramp} {ramp} {period/2-ramp} {period})
VG0 burst0 0 PWL(0 0 {first-0.1n} 0 {first-0.1n+ramp} 1 {first+2*period+0.5n} 1 {first+2*period+0.5n+ramp} 0)
VG1 burst1 0 PULSE(0 1 {arm0+arm_period-1.25*period} {ramp} {ramp} {3.25*period+0.5n} {arm_period})
BS1 src1 0 V = v(clk0) * v(burst0) + v(clk2) * v(burst1)
BS2 src2 0 V = v(clk1) * v(burst0) + v(clk3) * v(burst1)
RS1 src1 in1 50
RS2 src2 in2 50

* ARM, measure mode and the load setting from controller cells
.func bit(c, b) {floor(c / pow(2, b)) - 2 * floor(c / pow(2, b + 1))}
VARM armsrc 0 PULSE(0 {vdd} {arm0} 50p 50p {arm_high} {arm_period})
XDARM arm armsrc vdda 0 sg13g2_buf_1
XDSEL sel lo vdda 0 sg13g2_buf_1
VA0 sa0 0 {vdd*bit(codea,0)}
VA1 sa1 0 {vdd*bit(codea,1)}
VA2 sa2 0 {vdd*bit(codea,2)}
VA3 sa3 0 {vdd*bit(codea,3)}
VA4 sa4 0 {vdd*bit(codea,4)}
VB0 sb0 0 {vdd*bit(codeb,0)}
VB1 sb1 0 {vdd*bit(codeb,1)}
VB2 sb2 0 {vdd*bit(codeb,2)}
VB3 sb3 0 {vdd*bit(codeb,3)}
VB4 sb4 0 {vdd*bit(codeb,4)}
XDA0 seta0 sa0 vdda 0 sg13g2_buf_1
XDA1 seta1 sa1 vdda 0 sg13g2_buf_1
XDA2 seta2 sa2 vdda 0 sg13g2_buf_1
XDA3 seta3 sa3 vdda 0 sg13g2_buf_1
XDA4 seta4 sa4 vdda 0 sg13g2_buf_1
XDB0 setb0 sb0 vdda 0 sg13g2_buf_1
XDB1 setb1 sb1 vdda 0 sg13g2_buf_1
XDB2 setb2 sb2 vdda 0 sg13g2_buf_1
XDB3 setb3 sb3 vdda 0 sg13g2_buf_1
XDB4 setb4 sb4 vdda 0 sg13g2_buf_1

XBUF vdda 0 in1 in2 lo lo sel arm a b lanta_inbuf
XCORE vdda 0 a b seta0 seta1 seta2 seta3 seta4 setb0 setb1 setb2 setb3 setb4 qa1 qa2 qb1 qb2 tda_core
XOUT vdda 0 qa1 qa2 qb1 qb2 start stop wina winb tda_out

* the line's entry gates and the window flags' pins
XSE vdda 0 start lo lo startn tdl_nor3
XPE vdda 0 stop lo lo stopn tdl_nor3
CSE startn 0 5f
CPE stopn 0 5f
CWA wina 0 3f
CWB winb 0 3f

.save v(arm) v(start) v(stop) v(vdda)
.tran 200p {arm0+(steps+1)*arm_period}

.control
set num_threads=1
run
rusage totiter trantime
set wr_singlescale
set wr_vecnames
wrdata arm_phase.txt v(arm) v(start) v(stop) v(vdda)
.endc
.end
