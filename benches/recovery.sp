EUCOS recovery after enable and after a load step, LO static
.include ../cells/eucos.sp

* Power-up from zero with en low, because the DC operating point fails on some mismatch samples
* and at sf. The outputs settle within about 4 us of the supply ramp, so en rises at 5 us.
* tail runs on after the step window, so that the settled output can be read
.param t_en=5u t_step=7.6u tail=0
.param t_settle={tail} probe_from={t_en + 1.55u} probe_to={t_en + 2.55u}
.csparam probe_from={probe_from} probe_mid={probe_from + 0.5u} probe_to={probe_to} probe_end={probe_to + 10n}
.csparam t_stop={t_step + 1.52u + t_settle}

* supply and bias
Vvcc vcc 0 pwl(0 0 200n {vdd})
Iref vcc iref 50u

* enable, then a 300 ns acquire pulse at each event
Ven en_drive 0 pulse(0 {vdd} {t_en} 1n 1n 1 2)
Ren en_drive en 1k
Vacq acq_drive 0 pwl(0 0 {t_en} 0 {t_en + 1n} {vdd} {t_en + 300n} {vdd} {t_en + 301n} 0
+ {t_step} 0 {t_step + 1n} {vdd} {t_step + 300n} {vdd} {t_step + 301n} 0)
Racq acq_drive acq 1k

* LO static in state A
Vlo lo_emf lob dc 0.6325
Rlo lo_emf lo 50

* RF port terminated
Rrf rf 0 50

* load-node current probe, two cycles of 2 MHz under a Hann window, and the step, sized in the run
Bprobe outn outp I = 10u * u(time - {probe_from}) * u({probe_to} - time)
+ * cos(2 * pi * 2e6 * (time - {probe_from} - 0.5u)) * cos(pi * (time - {probe_from} - 0.5u) / 1u) ** 2
Vstep step 0 pulse(0 1 {t_step} 1n 1n 1 2)
Gstep outn outp step 0 0

* loads
Rlp outp 0 10k
Clp outp 0 1p
Rln outn 0 10k
Cln outn 0 1p

Xdut vcc 0 rf lo lob outp outn iref en acq eucos

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(outp) v(outn) v(en) v(step)

* The step is sized from the in-phase response to a 10 uA probe at 2 MHz in normal mode, where the
* loop gain is 0.03 and in quadrature, so the reading is the open-loop impedance within 0.3 %. The
* Hann-windowed cosine rejects the offset and its linear drift and leaves the integrator no net charge.
stop when time > $&probe_end
tran 0.5n $&t_stop 0 5n uic
let vdiff = v(outp) - v(outn)
let hann = cos(pi * (time - probe_mid) / 1e-6)
let wave = cos(2 * pi * 2e6 * (time - probe_mid)) * hann * hann
let product = vdiff * wave
let power = wave * wave
meas tran probe_product integ product from=$&probe_from to=$&probe_to
meas tran probe_power integ power from=$&probe_from to=$&probe_to
let zdiff = probe_product / (10u * probe_power)
let istep_amps = 0.1 / zdiff
let step_ua = istep_amps * 1e6
print step_ua
alter Gstep gain = $&istep_amps
delete all
resume

let vdiff = v(outp) - v(outn)
let enable = v(en)
let vcm = (v(outp) + v(outn)) / 2
wrdata recovery.dat vdiff enable step vcm
.endc
.end
