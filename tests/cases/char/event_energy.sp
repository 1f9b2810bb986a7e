* event_energy.sp: supply energy of one A edge of bo_fa_1
* ==========================================================================
* B = 0, CI = 1 and A rises, so S falls and CO rises in one event. The
* words between at signs are replaced by tests/test_built_figures.py,
* which runs the deck beside the kit's .spiceinit with PDK set to the kit.
* ==========================================================================

@MODELS@
.temp @TEMP@
.include @NETLIST@

* Supply, input edge and loads
.param vsup  = @VDD@
.param slew  = @SLEW@
.param cload = @LOAD@
.param ramp  = {slew / 0.6}

Vvdd vdd 0 {vsup}
Vvss vss 0 0
Va a 0 pwl(0 0 1n 0 {1n + ramp * 1n} {vsup})
Vb b 0 0
Vci ci 0 {vsup}
Cs s 0 {cload * 1p}
Cco co 0 {cload * 1p}
Xdut co s a b ci vdd vss bo_fa_1

.control
set num_threads=1
tran 1p 6n 0 2p

* Operating point before the edge, and the event
let start = 0.9e-9
let stop = 5.9e-9
meas tran i_before avg i(vvdd) from=0.2n to=$&start
meas tran q_event integ i(vvdd) from=$&start to=$&stop
meas tran s_before find v(s) at=$&start
meas tran s_after find v(s) at=$&stop
meas tran co_before find v(co) at=$&start
meas tran co_after find v(co) at=$&stop
echo "event window $&start $&stop"
echo "event i_before $&i_before"
echo "event q_event $&q_event"
echo "event s $&s_before $&s_after"
echo "event co $&co_before $&co_after"
quit
.endc
.end
