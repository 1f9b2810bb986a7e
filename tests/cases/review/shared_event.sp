* shared_event.sp: one input edge that switches both outputs of bo_fa_1
* ==========================================================================
* Case SR-2 of the design review. B = 0, CI = 1 and A rises, so S falls
* and CO rises in one event. The words between at signs are replaced by
* tests/test_built_figures.py, which runs the deck beside the kit's
* .spiceinit with PDK set to the kit.
* ==========================================================================

@MODELS@
.temp @TEMP@
.include @NETLIST@

* Supply, inputs and loads
.param vsup  = @VDD@
.param cload = @LOAD@

Vvdd vdd 0 {vsup}
Va a 0 pwl(0 0 1n 0 1.1276n {vsup})
Vb b 0 0
Vci ci 0 {vsup}
Cs s 0 {cload * 1p}
Cco co_load 0 {cload * 1p}
Xdut co s a b ci vdd 0 bo_fa_1

* Sense of the CO load's charge
Vco co co_load 0

.control
set num_threads=1
tran 1p 4n
meas tran q_supply integ i(vvdd) from=0.9n to=4n
meas tran q_co_load integ i(vco) from=0.9n to=4n
meas tran s_end find v(s) at=4n
meas tran co_end find v(co) at=4n
echo "event q_supply $&q_supply"
echo "event q_co_load $&q_co_load"
echo "event s_end $&s_end"
echo "event co_end $&co_end"
quit
.endc
.end
