* TIA loop stability, differential and common-mode, with Tian probes

* supplies and bias
vvcc vcc 0 {vdd}
vvdig vdig 0 {vdig}
xrpd pd 0 0 rppd w=1u l=3.6u b=0

* standby holds and bias, wired as in the receiver
* One bias cell feeds both copies. Its four outputs are identical mirror branches, so the
* open copy takes ib_mix and ib_tia as in the receiver and the closed copy takes the two
* that the LNA and LO buffer would load. Every output is then loaded as in the receiver,
* and there is one core to start, not two.
vbias_pin vcc vcc_bias 0
xhold vcc_bias 0 vdig pd vdig_on pd_core hold mid standby_hold
xbias vcc_bias 0 vdig_on hold mid pd_core ib_mix_closed ib_tia_closed ib_mix ib_tia ptat_bias

* mixer with its LO held at DC and the LNA tank as an AC short
vopen_pin vcc vcc_open 0
xcore vcc_open 0 vdig_on hold rf lo_p lo_n emit quad_p quad_n ib_mix mixer_core
xle emit 0 coil l=0.25n
xrrf rf vcc 0 rsil w=1u l=3.5u b=0
xrlo_p lo_p 0 0 rsil w=1u l=3.5u b=0
xrlo_n lo_n 0 0 rsil w=1u l=3.5u b=0
xw_quad_p quad_p 0 cparasitic c=20f
xw_quad_n quad_n 0 cparasitic c=20f

* TIA built from its parts, probes at the source and feedback joins
xamp vcc_open 0 hold quad_p quad_n src_p src_n amp_p amp_n ib_tia tia_amp
xfb quad_p quad_n fb_p fb_n 0 tia_feedback

vcm_p quad_p src_p dc 0 ac 0
vcm_n quad_n src_n dc 0 ac 0
icm_p 0 quad_p dc 0 ac 0
icm_n 0 quad_n dc 0 ac 0

vdm_p fb_p amp_p dc 0 ac 0
vdm_n fb_n amp_n dc 0 ac 0
idm_p 0 fb_p dc 0 ac 0
idm_n 0 fb_n dc 0 ac 0

* IF load
xrload amp_p amp_n 0 rppd w=0.5u l=19.6u b=0
xcload_p amp_p 0 cap_cmim w=36.5u l=36.5u
xcload_n amp_n 0 cap_cmim w=36.5u l=36.5u

* closed copy of the product cell for the transimpedance
vclosed_pin vcc vcc_closed 0
xcore_closed vcc_closed 0 vdig_on hold rf lo_p lo_n emit_closed in_closed_p in_closed_n ib_mix_closed mixer_core
xle_closed emit_closed 0 coil l=0.25n
xw_closed_p in_closed_p 0 cparasitic c=20f
xw_closed_n in_closed_n 0 cparasitic c=20f
xtia vcc_closed 0 hold in_closed_p in_closed_n out_p out_n ib_tia_closed tia
iin_p 0 in_closed_p dc 0 ac 0
iin_n 0 in_closed_n dc 0 ac 0
xrload_closed out_p out_n 0 rppd w=0.5u l=19.6u b=0
xcload_closed_p out_p 0 cap_cmim w=36.5u l=36.5u
xcload_closed_n out_n 0 cap_cmim w=36.5u l=36.5u

.options method=gear reltol=1e-4 gmin=1e-10 rshunt=1e10 noopiter keepopinfo

.control
set num_threads=1
save quad_p quad_n fb_p fb_n out_p out_n in_closed_p in_closed_n vcm_p#branch vcm_n#branch vdm_p#branch vdm_n#branch
save hold xbias.eb xbias.st vbias_pin#branch vopen_pin#branch vclosed_pin#branch

* operating point by a supply-ramp transient
* Newton, gmin and source stepping fail at most corners, and a transient op with fixed
* supplies stops on 'timestep too small' in the bias cell. The 2 us ramp that follows
* them lands on the biased state. Its step is 4 ns first: with the hold capacitor and
* the bias cell's pk clamp in, single ramps of the first analysis at the six CI runs gave
* a sound state with 4 and 3 ns everywhere, an unsound one with 1 ns at fast and at tt
* and 85 C, and with 2 ns a stop on 'timestep too small' at fast and 85 C, which fails
* the run whatever follows. Earlier cells stopped with 10 ns at ff, worst-case passives
* and -20 C.
*
* Every analysis starts from a reset. After an operating point found by the ramp,
* ngspice-45 leaves every source at 0 V for the next analysis, which then solves an
* unpowered circuit without a warning. The reset also clears the ac magnitudes.
*
* A second ngspice trap: at tt, 85 C and vdig 1.08 V the ramp with a 1 ns step ended
* on node voltages within 16 uV of those after a 2 ns step, but with gpi and gmu of
* every npn13G2 about 88 times too large for their base current, so the ac runs
* linearized a circuit that does not exist (differential loop gain 0.42 instead of
* 18). Each analysis therefore checks the input pair's gpi against ib/VT on its own
* operating point (about 1 to 2 when sound, 64 in that run), and repeats with the
* next ramp step when it is off. The limits are 0.5 and 4.

* Three analyses, each on its own operating point:
*   1  voltage injection, differential (vdm) and common-mode (vcm) together
*   2  current injection, differential (idm) and common-mode (icm) together
*   3  transimpedance, 1 A into in_n and out of in_p of the closed copy
* The differential quantities are the odd part of the two halves and the common-mode
* ones the even part, so on this bench, symmetric about its differential axis, each
* loop sees only its own injection. Against four separate analyses at tt and 85 C,
* with the drawn core, this moved the differential phase margin by 0.03 deg and
* left the common-mode margin, both loop gains and the transimpedance unchanged
* (CPU time, TIA settings), for two ramps fewer.
* The ramp that left a sound state leads the next analysis, because the same ramp
* gives the same state (at tt and -20 C the 1 ns ramp gives gpi at 7 times ib/VT).
set ramp_steps = ( 4n 3n 1n 0.5n 0.25n )
set steps = ( $ramp_steps )
foreach analysis 1 2 3
  set ok = 0
  foreach step $steps
    if $ok = 0
      reset
      optran 1 1 1 $step 4u 2u
      if $analysis = 1
        alter @vdm_p[acmag]=1
        alter @vdm_n[acmag]=1
        alter @vdm_n[acphase]=180
        alter @vcm_p[acmag]=1
        alter @vcm_n[acmag]=1
        ac dec 40 1e4 1e11
      end
      if $analysis = 2
        alter @idm_p[acmag]=1
        alter @idm_n[acmag]=1
        alter @idm_n[acphase]=180
        alter @icm_p[acmag]=1
        alter @icm_n[acmag]=1
        ac dec 40 1e4 1e11
      end
      if $analysis = 3
        alter @iin_p[acmag]=1
        alter @iin_p[acphase]=180
        alter @iin_n[acmag]=1
        ac lin 1 10e6 10e6
      end
      let ratio_open = @q.xamp.xq1.qnpn13g2[gpi] * 8.617e-5 * ($temp + 273.15) / @q.xamp.xq1.qnpn13g2[ib]
      let ratio_closed = @q.xtia.xamp.xq1.qnpn13g2[gpi] * 8.617e-5 * ($temp + 273.15) / @q.xtia.xamp.xq1.qnpn13g2[ib]
      if ratio_open > 0.5 and ratio_open < 4 and ratio_closed > 0.5 and ratio_closed < 4
        set ok = 1
        set good_step = $step
        set ac_plot = $curplot
        setplot previous
        set op_plot = $curplot
      else
        echo "note: analysis $analysis: input pair gpi at $&ratio_open and $&ratio_closed times ib/VT after the $step ramp, repeated"
      end
    end
  end
  if $ok = 0
    echo "error: analysis $analysis: no operating point with the input pair's gpi within 0.5 to 4 times ib/VT"
    quit 1
  end
  set steps = ( $good_step $ramp_steps )
  if $analysis = 1
    set v_ac = $ac_plot
    set v_op = $op_plot
  end
  if $analysis = 2
    set i_ac = $ac_plot
    set i_op = $op_plot
  end
  if $analysis = 3
    set zt_ac = $ac_plot
    set zt_op = $op_plot
  end
end

* bias check on the operating point of every analysis
* Each ac solves its own operating point, which keepopinfo saves beside it. In the
* cold at tt and ff the bias cell has a second stable state, with its start-up stuck on
* and 1.2 to 1.9 times the core current, so the start-up node is checked with the core
* drop. A dead core or TIA still leaves the TIA inputs near the hold rail through the
* standby holds, so the supply currents are checked as well as the input voltages.
foreach point $v_op $i_op $zt_op
  setplot $point
  let dvbe = 8.617e-5 * ($temp + 273.15) * log(8)
  let core = v(xbias.eb) / dvbe
  let startup = v(xbias.st)
  let bias_ua = 1e6 * i(vbias_pin)
  let open_ma = 1e3 * i(vopen_pin)
  let closed_ma = 1e3 * i(vclosed_pin)
  let in_p = v(quad_p)
  let in_n = v(quad_n)
  let in_closed_p = v(in_closed_p)
  let in_closed_n = v(in_closed_n)
  compose inputs values $&in_p $&in_n $&in_closed_p $&in_closed_n
  let input_min = vecmin(inputs)
  let input_max = vecmax(inputs)
  let hold_v = v(hold)
  echo "$point: core at $&core of VT ln 8, start-up at $&startup V, hold at $&hold_v V, bias pin $&bias_ua uA, copies $&open_ma and $&closed_ma mA, inputs $&input_min to $&input_max V"
  let alive = (core gt 0.95) & (core lt 1.15) & (startup lt 0.3)
  let alive = alive & (bias_ua gt 150) & (bias_ua lt 600)
  let alive = alive & (open_ma gt 1) & (abs(open_ma - closed_ma) lt 0.01 * open_ma)
  let alive = alive & (input_min gt 1.1) & (input_max lt 1.45)
  if alive = 0
    echo "error: the operating point of $point is not the biased one, no figures"
    quit 1
  end
end

* Tian's loop gain from the half-circuit quantities
setplot $v_ac
let vx1 = ({$v_ac}.v(fb_p) - {$v_ac}.v(fb_n)) / 2
let ix1 = ({$v_ac}.i(vdm_p) - {$v_ac}.i(vdm_n)) / 2
let vx2 = ({$i_ac}.v(fb_p) - {$i_ac}.v(fb_n)) / 2
let ix2 = ({$i_ac}.i(vdm_p) - {$i_ac}.i(vdm_n)) / 2
let tdm = -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))

let vx1 = ({$v_ac}.v(quad_p) + {$v_ac}.v(quad_n)) / 2
let ix1 = ({$v_ac}.i(vcm_p) + {$v_ac}.i(vcm_n)) / 2
let vx2 = ({$i_ac}.v(quad_p) + {$i_ac}.v(quad_n)) / 2
let ix2 = ({$i_ac}.i(vcm_p) + {$i_ac}.i(vcm_n)) / 2
let tcm = -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))

* Phase margin at the first unity crossing. A loop that never crosses, or
* one that is positive at low frequency, prints no figure and so fails.
let dm_db = db(tdm)
let dm_deg = 180 / pi * cph(tdm)
let dm_low = real(tdm[0])
let dm_cross = -1
meas ac dm_cross when dm_db=0 fall=1
let cm_db = db(tcm)
let cm_deg = 180 / pi * cph(tcm)
let cm_low = real(tcm[0])
let cm_cross = -1
meas ac cm_cross when cm_db=0 fall=1

if dm_cross > 0 and dm_low > 1
  meas ac dm_phase find dm_deg at=dm_cross
  let dm_pm = 180 + dm_phase
  echo "dm_pm_deg = $&dm_pm"
  echo "dm loop: $&dm_low at 10 kHz, unity at $&dm_cross Hz"
else
  echo "dm loop gain never crosses unity from a negative-feedback start"
end
if cm_cross > 0 and cm_low > 1
  meas ac cm_phase find cm_deg at=cm_cross
  let cm_pm = 180 + cm_phase
  echo "cm_pm_deg = $&cm_pm"
  echo "cm loop: $&cm_low at 10 kHz, unity at $&cm_cross Hz"
else
  echo "cm loop gain never crosses unity from a negative-feedback start"
end

* transimpedance
setplot $zt_ac
let zt = real(v(out_p) - v(out_n))

echo "zt_ohm = $&zt"
.endc

.end
