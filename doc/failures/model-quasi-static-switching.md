# A quasi-static switching factor put the model 1.2 dB above the transistors

The first fit of the model's transconductance used no mixing at all. We took the RF current at
2.448 GHz with the LO static in state A (`.ac`, output voltage per source volt over the output
transimpedance at the same frequency), the steered share of that current at static quad-base
voltages of 15, 50 and 100 mV, and the quad-base LO amplitude of a short transient with the LO
running. The fundamental of the steering curve driven by that amplitude gave the switching
factor. At tt with the extracted core this predicted 19.60 dB of conversion gain, where the
conversion bench gives 18.38 dB, so the model would have missed the specification's 0.5 dB.

Two effects make up the 1.2 dB, both seen in scratch runs of the model bench's block deck at tt.
A short mixing run (LO running, RF at LO + 40 MHz, -40 dBm) converts 0.75 dB less than the static
steering curve predicts at the same RF frequency, so the quad loses current while it switches at
2.44 GHz. And the mixer's IF response from 8 to 40 MHz is flatter by about 0.4 dB than the output
transimpedance times the static RF response, so the RF path with the LO running is not the
static one either. With RF at LO + 80 MHz the same comparison left 0.46 dB.

The model's transconductance is therefore fitted to the IF current of the 40 MHz mixing run, and
the static runs only give the shape of the switch (`vsw`). That leaves 0.17 dB at tt, because the
model's single output pole falls a little faster from 8 to 40 MHz than the mixer does.
