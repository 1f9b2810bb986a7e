* shared_event.sp: one input edge that switches both outputs of bo_fa_1
* ==========================================================================
* Case SR-2 of the design review. B = 0, CI = 1 and A rises, so S falls
* and CO rises in one event. Run from a folder that holds the kit's
* .spiceinit, with PDK=ihp-sg13g2, after make extract:
*   ngspice -b shared_event.sp
* ==========================================================================

.lib cornerMOSlv.lib mos_tt
.include ../../../build/extracted/bo_fa_1.spice
.temp 25

* Supply, inputs and loads
.param vsup = 1.2
.param cload = 0.0234p
Vvdd vdd 0 {vsup}
Va a 0 pwl(0 0 1n 0 1.1276n {vsup})
Vb b 0 0
Vci ci 0 {vsup}
Cs s 0 {cload}
Cco co 0 {cload}
Xdut co s a b ci vdd 0 bo_fa_1

.control
set num_threads=1
tran 1p 4n
let p_supply = -i(Vvdd) * 1.2
meas tran e_supply integ p_supply from=0.9n to=4n
meas tran s_end find v(s) at=4n
meas tran co_end find v(co) at=4n
let e_supply_fj = e_supply * 1e15
let e_load_fj = 0.0234e-12 * 1.2 * 1.2 * 1e15
let e_inner_fj = e_supply_fj - e_load_fj
let e_group_s_fj = e_supply_fj
let e_group_co_fj = e_supply_fj - e_load_fj
let e_groups_fj = e_group_s_fj + e_group_co_fj
echo "e_supply_fj   = $&e_supply_fj"
echo "e_load_fj     = $&e_load_fj"
echo "e_inner_fj    = $&e_inner_fj"
echo "e_group_s_fj  = $&e_group_s_fj"
echo "e_group_co_fj = $&e_group_co_fj"
echo "e_groups_fj   = $&e_groups_fj"
quit
.endc
.end
