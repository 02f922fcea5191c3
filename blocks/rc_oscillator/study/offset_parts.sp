offset parts: trip-point offset of comparator_h and comparator_l by device and matched group, tt, schematic
* Run from the repository root by make offset-parts, which reads the schematic netlists of build/netlist.

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/netlist/comparator_h.spice
.include build/netlist/comparator_l.spice
.param vdd=3.3
.temp 27

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
ibias vdd vbn 1u
xmbias vbn vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1

* ramps relative to the thresholds, so a trip reads directly as offset
vrefh refh 0 {vdd*2/3}
vrefl refl 0 {vdd/3}
vramph ramph refh 0
vrampl rampl refl 0
xh ramph refh outh vbn vdd 0 comparator_h
xl refl rampl outl vbn vdd 0 comparator_l

.control
set num_threads=1

* Vectors made before the first analysis sit in the constants plot, so they
* keep their values through the dc runs below. Anything else is carried as a string.
let position = 0
let delvto_part = vector(9)
let factuo_part = vector(9)
define round(x) floor(1000*x + 0.5)/1000

foreach cell h l
  strcmp differs $cell l
  if $differs = 0
    set devices = ( xm1 xm2 xm3 xm4 xm5 xm6 xm7 xm10 xm11 )
    set models = ( pmos pmos nmos nmos pmos nmos pmos nmos pmos )
    set groups = ( pair pair mirror mirror tail stage source bias bias )
  else
    set devices = ( xm1 xm2 xm3 xm4 xm5 xm6 xm7 )
    set models = ( nmos nmos pmos pmos nmos pmos nmos )
    set groups = ( pair pair mirror mirror tail stage source )
  end

  * trip with no mismatch
  dc vramp$cell -50m 50m 0.1m
  meas dc trip when v(out$cell)=v(mid) cross=1
  let low = trip - 0.2m
  let high = trip + 0.2m
  dc vramp$cell $&low $&high 1u
  meas dc trip when v(out$cell)=v(mid) cross=1
  meas dc level find v(ramp$cell) when v(out$cell)=v(mid) cross=1
  set nominal = "$&trip"
  let low = trip - 2m
  let high = trip + 2m
  set window = "$&low $&high 1u"
  let offset = round(1000*trip)
  echo
  echo "comparator_$cell trips with the ramp at $&level V, $&offset mV from its threshold"
  echo "device  W/L/ng  gm/Id (1/V)  sensitivity  sigma_delvto (mV)  delvto part (mV)  factuo part (mV)"

  let position = 0
  foreach device $devices
    let position = position + 1
    set model = $models[$&position]
    set path = n.x{$cell}.{$device}.nsg13_hv_{$model}
    set avt = 7m
    set aft = 5m
    strcmp differs $model pmos
    if $differs = 0
      set avt = 4.5m
      set aft = 4m
    end

    * +1 mV of delvto
    alter @{$path}[delvto] = 1m
    dc vramp$cell $window
    meas dc trip when v(out$cell)=v(mid) cross=1
    set trip_delvto = "$&trip"
    alter @{$path}[delvto] = 0

    * +1 sigma of factuo
    let area = @{$path}[w] * @{$path}[l] * 1e12
    let step = 1 + $aft / sqrt(area)
    alter @{$path}[factuo] = step
    dc vramp$cell $window
    meas dc trip when v(out$cell)=v(mid) cross=1
    set trip_factuo = "$&trip"
    alter @{$path}[factuo] = 1

    alter vramp$cell dc = $nominal
    op
    let area = @{$path}[w] * @{$path}[l] * 1e12
    let gm_id = @{$path}[gm] / abs(@{$path}[ids])
    let sensitivity = ($trip_delvto - $nominal) / 1m
    let sigma = 1000 * $avt / sqrt(area)
    let delvto_part[position - 1] = abs(sensitivity) * sigma
    let factuo_part[position - 1] = 1000 * abs($trip_factuo - $nominal)
    let width = @{$path}[w] * 1e6
    let length = @{$path}[l] * 1e6
    let fingers = @{$path}[nf]
    let gm_id = round(gm_id)
    let sensitivity = round(sensitivity)
    let sigma = round(sigma)
    let vt_part = round(delvto_part[position - 1])
    let f_part = round(factuo_part[position - 1])
    echo "$device  $&width/$&length/$&fingers  $&gm_id  $&sensitivity  $&sigma  $&vt_part  $&f_part"
  end
  alter vramp$cell dc = 0

  * group sigmas
  echo "group  delvto sigma (mV)  factuo sigma (mV)"
  let vt_total = 0
  let f_total = 0
  foreach name pair mirror tail stage source bias
    let vt_sum = 0
    let f_sum = 0
    let members = 0
    let position = 0
    foreach group $groups
      strcmp differs $group $name
      if $differs = 0
        let vt_sum = vt_sum + delvto_part[position]^2
        let f_sum = f_sum + factuo_part[position]^2
        let members = members + 1
      end
      let position = position + 1
    end
    if members > 0
      let vt_total = vt_total + vt_sum
      let f_total = f_total + f_sum
      let vt_sum = round(sqrt(vt_sum))
      let f_sum = round(sqrt(f_sum))
      echo "$name  $&vt_sum  $&f_sum"
    end
  end
  let both = round(sqrt(vt_total + f_total))
  let vt_total = round(sqrt(vt_total))
  let f_total = round(sqrt(f_total))
  echo "rss  $&vt_total  $&f_total"
  echo "rss of both terms  $&both"
end
.endc
.end
