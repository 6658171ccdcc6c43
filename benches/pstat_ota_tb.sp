* pstat_ota_tb bench: the potentiostat amplifier alone, with the bias cell
* ==============================================================================
* pstat_ota_tb.sp  potentiostat amplifier on the electrode, WE held ideally
* ==============================================================================
* pstat_ota drives CE of the electrode model and senses its RE, as in the
* channel, but the WE loop is replaced by its ideal: the WE pin is held at
* 1.95 V through 1 GH, exact at DC and open in AC, so that the margin is
* the amplifier's own and not the WE loop's. The loop is broken at RE as
* in pstat_loop: the electrode's RE reaches INN through 1 GH, and the AC
* test signal drives INN through 1 kF. The loop gain is -v(RET)/v(INJ).
*
* A DC sweep then adds a sink at CE, from 0 to 1 uA on top of the cell's
* current, and reads how far RE moves: the amplifier's DC error I/(Gm A2)
* for the full-scale current ('CA channel architecture', section 8).
* The deck prints the margin at the lowest-margin crossing and its
* frequency, the loop's gain at 1 Hz, and the DC error; nothing of what
* failed.

.include $ROOT/ip/bias.sp
.include $ROOT/ip/pstat_ota.sp
.include $ROOT/benches/electrode.sp

* defaults; signoff's later .param lines override them
.param cdl=2n iwe=1u

XBIAS  VDDA 0 IBIAS IBCORE VBN VBP VCN VCP     bias
XDUT   VDDA 0 VRE_SET INJ CE VBN VBP VCN VCP   pstat_ota
XEL    WE RET CE 0 electrode cdl={cdl} isens={iwe-65n}   ; Rct carries the other 65 nA

* the WE loop's ideal: DC at its set-point, open in AC
LWE   WE WEH 1e9
VWEH  WEH 0 1.95

* loop break at RE
LBRK  RET INJ 1e9
CINJ  INJ SRC 1e3
VSRC  SRC 0 dc 0 ac 1

* added sink at CE for the DC error, 0 in the AC run
ILD   CE 0 dc 0

* IBCORE sinks from the core's PMOS diode, about 1 V below VDDA
VIBC  IBCORE 0 {vdd-1}

* supplies and reference
VDDA  VDDA 0 {vdd}
VRES  VRE_SET 0 1.30
IBB   VDDA IBIAS 1u

.control
set num_threads=1
op
ac dec 40 1 100Meg
let lg = -v(ret)/v(inj)
let lg_1hz_db = db(mag(lg[0]))
print lg_1hz_db
.endc
.include $ROOT/benches/loop_margin.inc
.control
dc ILD 0 1u 0.5u
let re_err = v(inj) - v(vre_set)
let dc_err_mv = 1000*abs(re_err[2] - re_err[0])
print dc_err_mv
.endc
.end
