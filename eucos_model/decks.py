"""ngspice decks of the model bench: block runs on the transistors, and the model's own runs."""

from pathlib import Path

from eucos_meas.benches import matched_source_volts

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "eucos.sp"
CONVERSION = ROOT / "benches" / "conversion.sp"

LO_HZ = 2.44e9
RF_HZ = 2.448e9
LO_EMF = 0.6325
LOAD_OHM = 10e3
LOAD_FARAD = 1e-12

# static LO below state A, as EMF: about 15, 50 and 100 mV at the quad bases
STEER_LO_EMF = (0.06, 0.2, 0.4)

# mixing run: RF at LO + 40 MHz, fitted over one IF period after 10 ns
MIX_RF_HZ = 2.48e9
MIX_IF_HZ = MIX_RF_HZ - LO_HZ
MIX_START = 10e-9
MIX_STOP = 35e-9

# compression runs with the LO static, fitted over the last 2.5 ns
SMALL_DBM = -40.0
LARGE_DBM = -15.0
COMPRESSION_START = 2.5e-9
COMPRESSION_STOP = 5e-9

# two-tone run on the model: each tone at -30 dBm, IF 8 and 9 MHz, products at 7 and 10 MHz
TONE_DBM = -30.0
TONE_IF_HZ = (8e6, 9e6)
TONE_FIT_HZ = (*TONE_IF_HZ, 2 * TONE_IF_HZ[0] - TONE_IF_HZ[1], 2 * TONE_IF_HZ[1] - TONE_IF_HZ[0])
TONE_START = 100e-9
TONE_STOP = 1.1e-6


def emf(dbm):
    """Peak EMF of a 50 ohm source that delivers dbm into a matched load."""
    return 2 * matched_source_volts(dbm)


def top_level():
    """The levels above the leaf cells, without their includes, which signoff's netlist replaces."""
    lines = [line for line in TOP.read_text().splitlines() if not line.lower().startswith(".include")]
    return "\n".join(lines) + "\n"


def _transistors(header, netlist):
    return f""".include {header}
.include {netlist}
{top_level()}"""


def blocks(header, netlist):
    """Transimpedance, RF response, steering, a short mixing run and compression of the transistors."""
    small, large = emf(SMALL_DBM), emf(LARGE_DBM)
    steering_runs = []
    for index, level in enumerate(STEER_LO_EMF, start=1):
        steering_runs.append(f"""
alterparam lo_dc={level}
reset
op
let vb_steer{index} = v(xdut.xopen.lo_p) - v(xdut.xopen.lo_n)
print vb_steer{index}
alter @vrf[acmag] = 1
alter @iinj[acmag] = 0
ac lin 1 {RF_HZ:g} {RF_HZ:g}
let vdiff = v(outp) - v(outn)
wrdata rf_steer{index}.dat vdiff
""")
    return f"""EUCOS block runs for the model
{_transistors(header, netlist)}
* supply and bias, enabled
Vvcc vcc 0 {{vdd}}
Iref vcc iref 50u
Ven en_drive 0 {{vdd}}
Ren en_drive en 1k

* normal mode unless acq_on, LO static at lo_dc or running at lo_amp
.param acq_on=0 lo_dc={LO_EMF} lo_amp=0 rf_amp=0 rf_hz={RF_HZ:g}
Vacq acq_drive 0 {{vdd*acq_on}}
Racq acq_drive acq 1k
Vlo lo_emf lob dc {{lo_dc}} sin({{lo_dc}} {{lo_amp}} {LO_HZ:g})
Rlo lo_emf lo 50
Vrf rf_emf 0 dc 0 ac 0 sin(0 {{rf_amp}} {{rf_hz}})
Rrf rf_emf rf 50

* loads
Rlp outp 0 {LOAD_OHM:g}
Clp outp 0 {LOAD_FARAD:g}
Rln outn 0 {LOAD_OHM:g}
Cln outn 0 {LOAD_FARAD:g}

* differential test current into outp, out of outn
Iinj outn outp dc 0 ac 1

Xdut vcc 0 rf lo lob outp outn iref en acq eucos

* as in the conversion bench: KLU, and 1 Tohm from every node for the extracted core's operating point
.option klu rshunt=1e12

.control
set wr_vecnames
set wr_singlescale

* LO state A: operating point, transimpedance, and the RF response at both test frequencies
op
let vb_static = v(xdut.xopen.lo_p) - v(xdut.xopen.lo_n)
let vcm = (v(outp) + v(outn)) / 2
print vb_static vcm
ac dec 10 10 1g
let vdiff = v(outp) - v(outn)
wrdata z_normal.dat vdiff
ac lin 1 {RF_HZ:g} {RF_HZ:g}
let vdiff = v(outp) - v(outn)
wrdata z_rf.dat vdiff
alter @vrf[acmag] = 1
alter @iinj[acmag] = 0
ac lin 1 {RF_HZ:g} {RF_HZ:g}
let vdiff = v(outp) - v(outn)
wrdata rf_static.dat vdiff

* acquire mode
alterparam acq_on=1
reset
alter @vrf[acmag] = 0
alter @iinj[acmag] = 1
ac dec 10 10 1g
let vdiff = v(outp) - v(outn)
wrdata z_acquire.dat vdiff

* steering: static LO below state A, normal mode
alterparam acq_on=0
{"".join(steering_runs)}
* mixing: LO running, RF at LO + {MIX_IF_HZ / 1e6:g} MHz and {SMALL_DBM:g} dBm
alterparam lo_dc=0
alterparam lo_amp={LO_EMF}
alterparam rf_amp={small:.6g}
alterparam rf_hz={MIX_RF_HZ:g}
reset
save v(outp) v(outn) v(lo) v(lob) v(xdut.xopen.lo_p) v(xdut.xopen.lo_n)
tran 10p {MIX_STOP:g} 0 10p
let vdiff = v(outp) - v(outn)
let vport = v(lo) - v(lob)
let vbase = v(xdut.xopen.lo_p) - v(xdut.xopen.lo_n)
wrdata mixing.dat vdiff vport vbase

* compression: LO state A, RF at {SMALL_DBM:g} and {LARGE_DBM:g} dBm
alterparam lo_dc={LO_EMF}
alterparam lo_amp=0
alterparam rf_hz={RF_HZ:g}
reset
save v(outp) v(outn)
tran 10p {COMPRESSION_STOP:g} 0 10p
let vdiff = v(outp) - v(outn)
wrdata rf_small.dat vdiff
alterparam rf_amp={large:.6g}
reset
save v(outp) v(outn)
tran 10p {COMPRESSION_STOP:g} 0 10p
let vdiff = v(outp) - v(outn)
wrdata rf_large.dat vdiff
.endc
.end
"""


def transistor_conversion(header, netlist):
    """The conversion bench's own deck, on the cells that signoff hands over."""
    lines = CONVERSION.read_text().splitlines()
    deck = [lines[0], _transistors(header, netlist)]
    deck += [line for line in lines[1:] if not line.lower().startswith(".include")]
    return "\n".join(deck) + "\n"


def model_card(parameters, name="eucos_fit"):
    values = " ".join(f"{key}={value:.8g}" for key, value in parameters.items())
    return f".model {name} eucos {values}\n"


def _model_deck(title, osdi, parameters, sources, analysis):
    return f"""{title}
{sources}
Vacq acq_drive 0 0
Racq acq_drive acq 1k
Vlo lo_emf lob sin(0 {LO_EMF} {LO_HZ:g})
Rlo lo_emf lo 50

* loads
Rlp outp 0 {LOAD_OHM:g}
Clp outp 0 {LOAD_FARAD:g}
Rln outn 0 {LOAD_OHM:g}
Cln outn 0 {LOAD_FARAD:g}

Ndut rf lo lob outp outn acq 0 eucos_fit
{model_card(parameters)}
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
pre_osdi {osdi}
set wr_vecnames
set wr_singlescale
{analysis}
.endc
.end
"""


def model_conversion(osdi, parameters):
    """The model on the conversion bench's stimulus: RF at 2.448 GHz, -40 dBm, 200 ns at 10 ps."""
    sources = f"""* RF -40 dBm available at {RF_HZ / 1e9:g} GHz
Vrf rf_emf 0 sin(0 {emf(-40.0):.6g} {RF_HZ:g})
Rrf rf_emf rf 50"""
    analysis = """tran 10p 200n 0 10p
let vdiff = v(outp) - v(outn)
wrdata model_conversion.dat vdiff"""
    return _model_deck("EUCOS model, conversion gain", osdi, parameters, sources, analysis)


def model_two_tone(osdi, parameters):
    level = emf(TONE_DBM)
    first, second = (LO_HZ + frequency for frequency in TONE_IF_HZ)
    sources = f"""* two tones of {TONE_DBM:g} dBm each, at LO + {TONE_IF_HZ[0] / 1e6:g} and LO + {TONE_IF_HZ[1] / 1e6:g} MHz
Vrf1 rf_emf1 0 sin(0 {level:.6g} {first:g})
Vrf2 rf_emf rf_emf1 sin(0 {level:.6g} {second:g})
Rrf rf_emf rf 50"""
    analysis = f"""tran 2p {TONE_STOP:g} 0 2p
let vdiff = v(outp) - v(outn)
wrdata model_two_tone.dat vdiff"""
    return _model_deck("EUCOS model, two tones", osdi, parameters, sources, analysis)
