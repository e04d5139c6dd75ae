core: LO quadrature at the quad bases of the drawn mixer core, biased alone

* supplies
vcc vcc 0 {vdd}
vdig_pin vdig_src 0 {vdig}

* bias, about 50 uA into ib at tt
xrib vcc ib 0 rppd w=0.5u l=33u b=0

* hold near three quarters of vcc, and vdig through about the receiver's switch
xrhold_top vcc hold 0 rppd w=0.5u l=95u b=0
xrhold_bottom hold 0 0 rppd w=0.5u l=285u b=0
xrvdig vdig_src vdig 0 rppd w=0.5u l=1.9u b=0

* TIA input bias, quad collectors near 1.25 V
xrif_p vcc if_p 0 rppd w=0.5u l=6u b=0
xrif_n vcc if_n 0 rppd w=0.5u l=6u b=0

* RF input off, terminated
xrrf rf 0 0 rppd w=10u l=1.6u b=0

* LO from the buffer's emitter followers, 10 ohm a side
vlop lo_emf_p 0 dc 0 ac 0.5
vlon lo_emf_n 0 dc 0 ac 0.5 180
rlop lo_emf_p lo_p 10
rlon lo_emf_n lo_n 10

* The degeneration coil is not drawn, so the transconductor's emitter returns through
* the current sense alone. The coil is a short at DC, and the balanced LO puts no
* fundamental on X.
vgm emit 0 0

xcore vcc 0 vdig hold rf lo_p lo_n emit if_p if_n ib mixer_core

.control
set num_threads=1

* operating point, transconductor within half and twice its 1.2 mA
save i(vgm)
op
let igm = i(vgm)
if igm < 0.6m | igm > 2.4m
  echo "error: the transconductor carries $&igm A, the core is not biased"
  quit 1
end

* LO phases and amplitudes at the quad bases
save v(xcore.lo0) v(xcore.lo90) v(xcore.lo180) v(xcore.lo270)
ac lin 1 8.6g 8.6g
let lo0 = v(xcore.lo0)
let lo90 = v(xcore.lo90)
let lo180 = v(xcore.lo180)
let lo270 = v(xcore.lo270)

* Each phase lags the one before it by 90 degrees, so a swapped pair shows as 180.
let steps = vector(4)
let steps[0] = ph(lo0) - ph(lo90)
let steps[1] = ph(lo90) - ph(lo180)
let steps[2] = ph(lo180) - ph(lo270)
let steps[3] = ph(lo270) - ph(lo0)
let steps = steps * 180 / pi
let steps = steps - 360 * floor(steps / 360)
let phase_error = vecmax(abs(steps - 90))

let amplitudes = vector(4)
let amplitudes[0] = mag(lo0)
let amplitudes[1] = mag(lo90)
let amplitudes[2] = mag(lo180)
let amplitudes[3] = mag(lo270)
let imbalance = db(vecmax(amplitudes)) - db(vecmin(amplitudes))

echo "phase_error_deg = $&phase_error"
echo "amplitude_imbalance_db = $&imbalance"
.endc
.end
