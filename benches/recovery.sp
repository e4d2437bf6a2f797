EUCOS recovery after enable and after a load step, LO static
.include ../cells/eucos.sp

* Power-up from zero with en low, because the DC operating point fails on some mismatch samples
* and at sf. The outputs settle within about 4 us of the supply ramp, so en rises at 5 us.
.param t_probe=4.7u t_en=5u t_step=7.5u tail=0
.param t_settle={tail}
.csparam probe_start={t_probe} probe_read={t_probe + 26n} probe_end={t_probe + 30n}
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

* load-node current probe and step, their sizes set in the run
Vprobe probe 0 pulse(0 1 {t_probe} 1n 1n 40n 1)
Gprobe outn outp probe 0 10u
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

* The step is sized from a 10 uA probe pulse while the part is still disabled and only the load
* resistors hold the outputs. That reads about 1.5 % below the open-loop impedance of the enabled
* part, so the step errs large (a probe in normal mode reads 6 % low, as the loop answers within 10 ns).
stop when time > $&probe_end
tran 0.5n $&t_stop 0 5n uic
let vdiff = v(outp) - v(outn)
meas tran probe_before find vdiff at=$&probe_start
meas tran probe_after find vdiff at=$&probe_read
let zdiff = (probe_after - probe_before) / 10u
let istep_amps = 0.1 / zdiff
let step_ua = istep_amps * 1e6
print step_ua
alter Gstep gain = $&istep_amps
delete all
resume

let vdiff = v(outp) - v(outn)
let enable = v(en)
wrdata recovery.dat vdiff enable step
.endc
.end
