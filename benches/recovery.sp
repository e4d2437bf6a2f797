EUCOS recovery after enable and after a load step, LO static
.include ../cells/eucos.sp

* supply and bias
Vvcc vcc 0 {vdd}
Iref vcc iref 50u

* enable at 0.1 us, acquire pulses at each event
Ven en_drive 0 dc {vdd} pulse(0 {vdd} 0.1u 1n 1n 10u 20u)
Ren en_drive en 1k
Vacq acq_drive 0 dc 0 pwl(0 0 0.1u 0 0.101u {vdd} 0.4u {vdd} 0.401u 0 2.6u 0 2.601u {vdd} 2.9u {vdd} 2.901u 0)
Racq acq_drive acq 1k

* LO static in state A
Vlo lo_emf lob dc 0.6325
Rlo lo_emf lo 50

* RF port terminated
Rrf rf 0 50

* load-node current step at 2.6 us, sized below for 100 mV open loop
.param istep=80u
Vstep step 0 pulse(0 1 2.6u 1n 1n 10u 20u)
Gstep outn outp step 0 {istep}
Iprobe outn outp dc 0 ac 1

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

* output impedance at 1 MHz, enabled and in normal mode
ac lin 1 1meg 1meg
let zdiff = abs(v(outp) - v(outn))
let istep_amps = 0.1 / zdiff
let step_ua = istep_amps * 1e6
print step_ua
alterparam istep = $&istep_amps
reset

save v(outp) v(outn) v(en) v(step)
tran 0.5n 4.12u 0 5n
let vdiff = v(outp) - v(outn)
let enable = v(en)
wrdata recovery.dat vdiff enable step
.endc
.end
