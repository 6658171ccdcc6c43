* channel_counter bench: the channel with the period counter in d_cosim
* ==============================================================================
* channel_counter.sp  count of one period at 1 uA against PULSE
* ==============================================================================
* The transistor channel drives PULSE into the period counter, which runs in
* Icarus through d_cosim on a 32 MHz clock. rst_n is low while EN is low and
* is released one clock cycle after EN rises. The run ends after the second
* PULSE, when the counter has raised done; cc.txt holds PULSE, done and the
* count for asapulse.counter_post.

.include $ROOT/ip/ca_channel.sp
.include $ROOT/benches/electrode.sp

.param isens=935n
.param tclk=31.25n

XDUT VDDA VDDL 0 WE_PIN RE CE VRE_SET VWE_SET V1 V2 IBIAS EN PULSE ca_channel_est
VMWE WE_PIN WE 0
XEL  WE RE CE 0 electrode cdl=2n isens={isens}

* supplies and references
VDDA VDDA 0 {vdd}
VDDL VDDL 0 {vddl}
VRES VRE_SET 0 1.30
VWES VWE_SET 0 1.95
VV1  V1S 0 1.5
RV1  V1S V1 100
VV2  V2S 0 0.5
RV2  V2S V2 100
IBB  VDDA IBIAS 1u
CIB  IBIAS 0 2p

* enable and counter reset
* rst_n falls once after power-up, so that the counter's flops leave their
* unknown state, and rises one clock cycle after EN.
VEN  ENS 0 pulse(0 {vddl} 2u 20n 20n 1 2)
REN  ENS EN 10k
VRST RSTS 0 pwl(0 {vddl} 5n {vddl} 6n 0 {2u + tclk} 0 {2u + tclk + 1n} {vddl})
RRST RSTS RST_N 1k
CRST RST_N 0 20f

* 32 MHz clock from a driver through its wire
VCLK CLKS 0 pulse(0 {vddl} 0 1n 1n {tclk / 2 - 1n} {tclk})
RCLK CLKS CLK 200
CCLK CLK 0 50f

* counter inputs: PULSE's wire and the flops' pins
CPL  PULSE 0 15f
VP16 P16 0 0

* period counter
* The bridges stand for the counter's input pins at VDDL/2. Its outputs stay
* digital: eprvcd writes them to cc.vcd at the end of the run.
.model pin_in  adc_bridge in_low={0.5 * vddl} in_high={0.5 * vddl}
+ rise_delay=1p fall_delay=1p
.model counter d_cosim simulation="ivlng" sim_args=["counter_cosim"]
AIN  [CLK RST_N PULSE P16] [DCLK DRST DPULSE DP16] pin_in
ACNT [DCLK DRST DPULSE DP16] [OVF DONE C19 C18 C17 C16 C15 C14 C13 C12 C11
+ C10 C9 C8 C7 C6 C5 C4 C3 C2 C1 C0] counter

.options method=gear maxord=2 reltol=1e-4 vntol=1e-6 abstol=1e-13 chgtol=1e-16

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
shell iverilog -g2012 -o counter_cosim $ROOT/benches/counter_cosim.sv $ROOT/rtl/period_counter.sv
save v(pulse) v(en) v(vddl)

* two nominal periods after EN, 20% to spare for the slow corner's gain
let tstop = 2u + 2.5 * 15u
let tmax = 3n
tran $&tmax $&tstop 0 $&tmax
let pulse = v(pulse)
let en = v(en)
let vddl = v(vddl)
wrdata cc.txt pulse en vddl
eprvcd dclk drst dpulse done ovf c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 > cc.vcd
.endc
.end
