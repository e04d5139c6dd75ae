bias_states testbench: DC states of the PTAT core in rx_ichannel, loop broken at ca
.include cells/rx_ichannel.spice

xdut vcc vcc vcc vcc vcc 0 vdig pd rf_in lo_p lo_n if_p if_n rx_ichannel

* supplies, pd low
vsup vcc 0 {vdd}
vdigsup vdig 0 {vdig}
xrpd pd 0 0 rppd w=1u l=3.6u b=0

* RF and LO off
xrrf rf_in 0 0 rsil w=1u l=7u b=0
xrlop lo_p 0 0 rsil w=1u l=3.5u b=0
xrlon lo_n 0 0 rsil w=1u l=3.5u b=0

* IF load
xrif if_p if_n 0 rppd w=1u l=37u b=0
xcifp if_p 0 cap_cmim w=36.5u l=36.5u
xcifn if_n 0 cap_cmim w=36.5u l=36.5u

* loop break
* The core collector ca carries the loop's dominant pole, and with it held every other
* node of the cell has one solution. i(vbreak) is then the current that the cell pushes
* into ca, and each of its zeros is a DC state of the closed loop.
vbreak xdut.xbias.ca 0 dc 0

* itl2 at 500: with the first-cut start-up (xmst 0.5 um by 1 um) at ff in the cold, the
* default 50 iterations stopped the sweep at ca = 2 mV after every stepping had failed.
.option method=gear reltol=1e-4 itl2=500
.save i(vbreak) v(vcc) v(vdig) v(xdut.xbias.eb) v(xdut.xbias.st) v(xdut.vdig_on) v(xdut.pd_core)

.control
set num_threads=1
let vtop = @vsup[dc]
let vdig_set = @vdigsup[dc]
let step = 1m
let npoints = floor(vtop / step + 0.5) + 1
let dvbe = 8.617e-5 * ($temp + 273.15) * log(8)

* ca over its whole range
* The sweep starts at 0 V, where the first operating point converges. Started at the
* top, Newton, gmin and source stepping fail and the transient op stops on 'timestep
* too small' in xqtop of the hold ladder. A transient op also runs the next points with
* every source at 0 V, so the supplies are checked at every point.
dc vbreak 0 $&vtop 1m

* every point solved, powered and enabled
* ok is set only by a test that passes, because a test on a missing vector is skipped.
set ok = 0
if length(i(vbreak)) eq npoints
  set ok = 1
else
  echo "error: the sweep stopped short of its $&npoints points"
end
if $ok = 1
  set ok = 0
  let supply_error = max(vecmax(abs(v(vcc) - vtop)), vecmax(abs(v(vdig) - vdig_set)))
  let vdig_on_min = vecmin(v(xdut.vdig_on))
  let pd_core_max = vecmax(v(xdut.pd_core))
  if supply_error le 1m and vdig_on_min ge 0.9 * vdig_set and pd_core_max le 0.1
    set ok = 1
  else
    echo "error: supplies off by $&supply_error V, vdig_on down to $&vdig_on_min V, pd_core up to $&pd_core_max V"
  end
end

* zeros of the returned current
* A zero where the current falls with ca is stable: released, ca moves back to it. Where
* the current rises with ca, the released node runs away from it.
if $ok = 1
  let ibreak = i(vbreak)
  let eb = v(xdut.xbias.eb)
  let st = v(xdut.xbias.st)
  let states = 0
  let last = 0
  let k = 0
  while k lt npoints - 1
    let a = ibreak[k]
    let b = ibreak[k + 1]
    if (a gt 0 and b le 0) or (a lt 0 and b ge 0)
      let states = states + 1
      let last = k
      let frac = a / (a - b)
      let ca = (k + frac) * step
      let core = (eb[k] + frac * (eb[k + 1] - eb[k])) / dvbe
      let st_v = st[k] + frac * (st[k + 1] - st[k])
      let stable = b lt a
      set idx = "$&states"
      echo "state{$idx}_ca_v = $&ca"
      echo "state{$idx}_core_of_design = $&core"
      echo "state{$idx}_st_v = $&st_v"
      echo "state{$idx}_stable = $&stable"
    end
    let k = k + 1
  end

* lowest dip of the returned current below the highest state
* It is the margin against two more states. Pulled under zero, the current would cross
* zero twice more there.
  let peak = last
  let rising = 1
  while peak gt 0 and rising eq 1
    if ibreak[peak - 1] ge ibreak[peak]
      let peak = peak - 1
    else
      let rising = 0
    end
  end
  let dip = ibreak[0]
  let k = 0
  while k le peak
    if ibreak[k] lt dip
      let dip = ibreak[k]
    end
    let k = k + 1
  end

  let dip_ua = dip * 1e6
  echo "states = $&states"
  echo "dip_ua = $&dip_ua"
end
.endc
.end
