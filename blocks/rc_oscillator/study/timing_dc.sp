* timing dc bench: R_T, the divider's resistance and its two tap ratios at DC

vdd vdd 0 {vdd}
vdrv drv 0 {vdd}
vramp ramp 0 0
xtiming drv ramp vh vl vdd 0 timing

.control
set num_threads=1
op
let r_t_kohm = -1e-3*v(drv)/i(vdrv)
let divider_kohm = -1e-3*v(vdd)/i(vdd)
let vh_ratio = v(vh)/v(vdd)
let vl_ratio = v(vl)/v(vdd)
* t8 joins R_T's rppd part to its rhigh part, and RAMP is held at 0 V
let rhigh_share_pct = 100*v(xtiming.t8)/v(drv)
print r_t_kohm
print divider_kohm
print vh_ratio
print vl_ratio
print rhigh_share_pct
.endc
.end
