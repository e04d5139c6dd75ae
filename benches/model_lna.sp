model_lna: two-port, noise and compression of the LNA on the receiver's bias cell

* supplies and bias
vvcc vcc 0 {vdd}
vvdig vdig 0 {vdig}
vpd pd_drive 0 0
rpd pd_drive pd 1k
xhold vcc 0 vdig pd vdig_on pd_core hold mid standby_hold
xbias vcc 0 vdig_on hold mid pd_core ib_a ib_b ib_c ib_d ptat_bias

* copy a: source at the input, output open
* The source is 50 ohm and noiseless, so the noise figure is taken against 290 K. In
* the transient its tone is 1 mV available for 86 RF periods, then 50 mV.
.param frf=17.21g tstep={86/frf}
va emf_a mid_a dc 0 ac 1 sin(0 2m {frf})
va_step mid_a 0 dc 0 sin(0 98m {frf} {tstep})
rsa emf_a in_a 50 noisy=0
vsa vcc vcc_a 0
xlna_a vcc_a 0 hold in_a out_a ib_a lna

* copy b: 50 ohm at the input, 1 A into the open output
rsb in_b 0 50 noisy=0
ib_port 0 out_b dc 0 ac 1
vsb vcc vcc_b 0
xlna_b vcc_b 0 hold in_b out_b ib_b lna

* copies c and d load the other two bias outputs as the LO buffer and mixer would
rsc in_c 0 50 noisy=0
xlna_c vcc 0 hold in_c out_c ib_c lna
rsd in_d 0 50 noisy=0
xlna_d vcc 0 hold in_d out_d ib_d lna

.options method=gear reltol=1e-4 gmin=1e-10 rshunt=1e10 noopiter keepopinfo

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save in_a out_a in_b out_b vsa#branch vsb#branch emf_a

* Each analysis starts from a reset and a supply ramp, as in the receiver testbenches,
* and the small-signal ones check Q1's gpi against ib/VT on their operating point.
* The noise analysis goes last, because it needs every vector saved.
set ramp_steps = ( 2n 1n 0.5n 4n 0.25n )
set steps = ( $ramp_steps )
foreach analysis 1 3
  set ok = 0
  foreach step $steps
    if $ok = 0
      reset
      optran 1 1 1 $step 4u 2u
      if $analysis = 1
        ac lin 21 17.1g 17.3g
      end
      if $analysis = 3
        save all
        noise v(out_a) va lin 21 17.1g 17.3g
        setplot previous
      end
      let ratio = @q.xlna_a.xq1.qnpn13g2[gpi] * 8.617e-5 * ($temp + 273.15) / @q.xlna_a.xq1.qnpn13g2[ib]
      if ratio > 0.5 and ratio < 4
        set ok = 1
        set good_step = $step
        set result = $curplot
        setplot previous
        set op = $curplot
      else
        echo "note: analysis $analysis: Q1 gpi at $&ratio times ib/VT after the $step ramp, repeated"
      end
    end
  end
  if $ok = 0
    echo "error: analysis $analysis: no operating point with Q1's gpi within 0.5 to 4 times ib/VT"
    quit 1
  end
  set steps = ( $good_step $ramp_steps )

  setplot $op
  let ia = i(vsa)
  let ib = i(vsb)
  if ia < 1.5e-3 or ia > 6e-3 or ib < 1.5e-3 or ib > 6e-3
    echo "error: analysis $analysis: LNA currents $&ia and $&ib A are off their bias"
    quit 1
  end
  setplot $result
  if $analysis = 1
    wrdata model_lna_ac.txt real(v(in_a)) imag(v(in_a)) real(v(out_a)) imag(v(out_a)) real(v(in_b)) imag(v(in_b)) real(v(out_b)) imag(v(out_b))

    * compression, 1 mV available for 86 RF periods, then 50 mV
    * A transient uses no small-signal parameters, so it checks only the bias.
    reset
    optran 1 1 1 $good_step 4u 2u
    tran 2p 10n 0 2p
    meas tran ia_tran avg i(vsa) from=0 to=10n
    if ia_tran < 1.5e-3 or ia_tran > 6e-3
      echo "error: tran: LNA current $&ia_tran A is off its bias"
      quit 1
    end
    wrdata model_lna_tran.txt v(emf_a) v(out_a)
    let tone_step = 86 / 17.21e9
    echo "tone_step $&tone_step" > model_lna_windows.txt
  end
  if $analysis = 3
    wrdata model_lna_noise.txt inoise_spectrum
  end
end
.endc
.end
