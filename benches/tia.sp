* TIA loop stability, differential and common-mode, with Tian probes

* supplies and bias
vvcc vcc 0 {vdd}
vvdig vdig 0 {vdig}

* Bias lines come from kit resistors, about 50 uA each at 27 C. With ptat_bias
* in the deck the operating point either lands in its zero-current state or
* does not converge.
xrib_mix vcc ib_mix 0 rppd w=0.5u l=36.5u b=0
xrib_tia vcc ib_tia 0 rppd w=0.5u l=43u b=0
xrib_mix_closed vcc ib_mix_closed 0 rppd w=0.5u l=36.5u b=0
xrib_tia_closed vcc ib_tia_closed 0 rppd w=0.5u l=43u b=0

* mixer with its LO held at DC and the LNA tank as an AC short
xcore vcc 0 vdig rf lo_p lo_n emit quad_p quad_n ib_mix mixer_core
xle emit 0 coil l=0.25n
xrrf rf vcc 0 rsil w=1u l=3.5u b=0
xrlo_p lo_p 0 0 rsil w=1u l=3.5u b=0
xrlo_n lo_n 0 0 rsil w=1u l=3.5u b=0
xw_quad_p quad_p 0 cparasitic c=20f
xw_quad_n quad_n 0 cparasitic c=20f

* TIA built from its parts, probes at the source and feedback joins
xamp vcc 0 vdig quad_p quad_n src_p src_n amp_p amp_n ib_tia tia_amp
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
xcore_closed vcc 0 vdig rf lo_p lo_n emit_closed in_closed_p in_closed_n ib_mix_closed mixer_core
xle_closed emit_closed 0 coil l=0.25n
xw_closed_p in_closed_p 0 cparasitic c=20f
xw_closed_n in_closed_n 0 cparasitic c=20f
vtia vcc vcc_tia 0
xtia vcc_tia 0 vdig in_closed_p in_closed_n out_p out_n ib_tia_closed tia
iin_p 0 in_closed_p dc 0 ac 0
iin_n 0 in_closed_n dc 0 ac 0
xrload_closed out_p out_n 0 rppd w=0.5u l=19.6u b=0
xcload_closed_p out_p 0 cap_cmim w=36.5u l=36.5u
xcload_closed_n out_n 0 cap_cmim w=36.5u l=36.5u

.options method=gear reltol=1e-4

.control
set num_threads=1
save quad_p quad_n fb_p fb_n out_p out_n in_closed_p in_closed_n vcm_p#branch vcm_n#branch vdm_p#branch vdm_n#branch vtia#branch

op
let input_dc = v(in_closed_p)
let output_dc = v(out_p)
let supply_ma = 1000 * i(vtia)
echo "operating point: inputs at $&input_dc V, outputs at $&output_dc V, $&supply_ma mA into the closed copy"

* differential loop, voltage then current injection
alter @vdm_p[acmag]=1
alter @vdm_n[acmag]=1
alter @vdm_n[acphase]=180
ac dec 40 1e4 1e11
alter @vdm_p[acmag]=0
alter @vdm_n[acmag]=0
alter @idm_p[acmag]=1
alter @idm_n[acmag]=1
alter @idm_n[acphase]=180
ac dec 40 1e4 1e11
alter @idm_p[acmag]=0
alter @idm_n[acmag]=0

* common-mode loop, same pair of runs
alter @vcm_p[acmag]=1
alter @vcm_n[acmag]=1
ac dec 40 1e4 1e11
alter @vcm_p[acmag]=0
alter @vcm_n[acmag]=0
alter @icm_p[acmag]=1
alter @icm_n[acmag]=1
ac dec 40 1e4 1e11

* Tian's loop gain from the half-circuit quantities
setplot ac1
let vx1 = (ac1.v(fb_p) - ac1.v(fb_n)) / 2
let ix1 = (ac1.i(vdm_p) - ac1.i(vdm_n)) / 2
let vx2 = (ac2.v(fb_p) - ac2.v(fb_n)) / 2
let ix2 = (ac2.i(vdm_p) - ac2.i(vdm_n)) / 2
let tdm = -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))

let vx1 = (ac3.v(quad_p) + ac3.v(quad_n)) / 2
let ix1 = (ac3.i(vcm_p) + ac3.i(vcm_n)) / 2
let vx2 = (ac4.v(quad_p) + ac4.v(quad_n)) / 2
let ix2 = (ac4.i(vcm_p) + ac4.i(vcm_n)) / 2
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

* transimpedance, 1 A into in_n and out of in_p of the closed copy
alter @icm_p[acmag]=0
alter @icm_n[acmag]=0
alter @iin_p[acmag]=1
alter @iin_p[acphase]=180
alter @iin_n[acmag]=1
ac lin 1 10e6 10e6
let zt = real(v(out_p) - v(out_n))

echo "zt_ohm = $&zt"
.endc

.end
