# Residual offset

The offset loop drives the outputs until stage 1 of the integrator sees its own input offset,
so the residual output offset is the input-referred offset of stage 1, plus that of stage 2
divided by the stage-1 gain. Mismatch in the Gilbert cell is part of the raw offset that the
loop removes, and what is left of it is the raw offset over the loop's DC gain of 70 dB or more.

Stage 1 therefore sets the figure, through three terms:

- The Vbe spread of the npn arrays. The kit draws the area of every npn13G2 instance with a
  10% sigma, whatever its size, so the mean area of 32 instances has a sigma of 1.77% and the
  difference of the two sides 2.5%. The offset is VT times that: 0.50 mV at -40 C, 0.65 mV at
  27 C and 0.78 mV at 85 C. Only more instances can lower it.
- A tail imbalance. The loop must balance the collector currents, so half of a tail difference
  dI flows through R_E and the input offset is dI·R_E/2, which is (dI/I)·0.1 V at I = 2 uA and
  R_E = 100 kohm.
- A load imbalance. It must be carried by the collectors, which adds the Vbe difference:
  (dI/I)·(I·R_E/2 + VT), about 0.126 V times dI/I at 27 C.

The kit's hv MOS mismatch models give a threshold sigma of 7 mV·um/sqrt(WL) for
sg13_hv_nmos and 4.5 mV·um/sqrt(WL) for sg13_hv_pmos. The first tail sinks were 2u/2u, so the
two tails differed by 4.95 mV (sigma) in threshold. With the sink's gm of 17.6 uS and its
125 kohm degeneration, dI/I = dVt·gm/((1 + gm·R)·I) is 1.3%, which gives 1.4 mV of offset by
the simple estimate and 1.0 mV in simulation. The tails were the largest share.

## Shares

Each share below is the signed sigma of the state-A offset over 30 mismatch samples at tt with
the mismatch of every kit device outside the group switched off (mm_ok=0). The command is

```
taskset -c 0-3 python3 tools/offset_shares.py GROUP ... --corner tt --samples 30
```

which copies the project into a scratch folder, marks the devices, and runs
`signoff sim signoff/eucos.toml offset --corner tt --samples 30` there. A group run draws its
numbers differently from the whole run, so the shares add up only roughly: the first circuit
gives 1.22 mV as the root sum of squares against 1.05 mV for the whole run of the same seeds.
All figures are schematic.

| Group | Devices | First circuit (mV) | Now (mV) |
|---|---|---|---|
| Stage-1 npn arrays | XQP1 to XQP32, XQN1 to XQN32 | 0.669 | 0.669 |
| Stage-1 tail sinks and their rppd | XMTP, XMTN (now XMTP1/2, XMTN1/2), XRTP, XRTN | 0.996 | 0.257 |
| Stage-1 PMOS loads and their rppd | XMLP, XMLN, XRLP, XRLN | 0.206 | 0.206 |
| R_E | XRE | 0 | not rerun |
| Stage-2 pair and loads | XM2P/N, XML2P/N, XRL2P/N | 0.0063 | 0.0063 |
| Miller parts | XRZP/N, XCMP/N, reset switches | 0.0000 | not rerun |
| Acquire branches and R_E switch | XSWE, XRAG, XMATP/N, XRATP/N, XSWTP/N, XDMTP/N, XRALP/N, XMALP/N, XSWLP/N, XDMLP/N | 0.0001 | not rerun |
| Collector common-mode network | XRCP/N, XCFP/N | 0.0000 | not rerun |
| Rest of the loop | acq and en buffers, XMREF, XRREF, XCSP/N | 0.0000 | not rerun |
| Gilbert input pair | XQ1A to XQ2H | 0.021 | not rerun |
| Quad | XQ3 to XQ6 | 0.0091 | not rerun |
| Loads RL | XRLP1 to XRLN4 | 0.0003 | not rerun |
| Shunt PMOS and their degeneration | XMSP/N, XRSP/N | 0.0005 | not rerun |
| Base feed and decoupling | XRB1/2, XCB2A/B, XCVIB | 0.0000 | not rerun |
| Other blocks | bias_mirror, lo_buffer, cmfb_amp | 0.0000 | not rerun |

R_E shows no share because it is one resistor. A zero in the table is below 0.05 uV. The
groups marked "not rerun" were run on the first circuit only. None of them holds a changed
device except the Miller capacitors, which carry no DC current.

At fast_hot (same command with `--corner fast_hot`) the stage-1 shares are now 0.806 mV for the
npn arrays, 0.244 mV for the tails and 0.206 mV for the loads. The npn share grows with
absolute temperature, as expected, and the current shares hardly move.

## The change

Each tail sink is now 10u/10u, drawn as two 10u/5u devices in series, which is 25 times the area
at the same W/L. It keeps the current density and Vgs of the 10u/2u reference and still mirrors
2 uA (2.08, 2.04 and 2.11 uA at tt, slow_cold and fast_hot in a .op of the passband deck,
against 2.04 uA at tt before). The threshold difference of the two sides drops to about 1 mV, and the tail share from
1.0 mV to 0.26 mV. The series pair replaced a single 10u/10u device, with which the recovery
bench found no disabled operating point at slow_cold (see the failure notes). The PMOS loads were
left alone. Their share is 0.21 mV, and a larger gate would load `load_gate`, whose bypass
capacitors are sized for the present gate capacitance. The stage-1 current and R_E are
unchanged, so the stage-1 linear range and G_m1 are those of the first circuit. The Miller
capacitors grew from 20 pF to 25 pF for the loop-corner spread (see the corner-spread notes),
which does not move the offset.

## Results

Every run is `taskset -c 0-3 signoff sim signoff/eucos.toml offset --corner CORNER --samples 30`,
with `--seed 11` for the second draw. Sigma is the signed sigma of the offset in LO state A and
state B, and the worst is the larger magnitude of the two states, as the row takes it. All
figures are schematic.

| Circuit | Corner | Draw | Worst of 30 (mV) | Sample | Sigma A, B (mV) |
|---|---|---|---|---|---|
| first | tt | locked | 3.28 | 12 | 1.05, 1.06 |
| first | slow_cold | locked | 3.23 | 12 | 1.04, 1.05 |
| first | fast_hot | locked | 3.28 | 12 | 1.06, 1.08 |
| now | tt | locked | 1.35 | 2 | 0.63, 0.64 |
| now | slow_cold | locked | 1.23 | 2 | 0.54, 0.55 |
| now | fast_hot | locked | 1.57 | 28 | 0.71, 0.76 |
| now | tt | seed 11 | 1.35 | 110030 | 0.58, 0.58 |
| now | slow_cold | seed 11 | 1.13 | 110022 | 0.51, 0.51 |
| now | fast_hot | seed 11 | 1.70 | 110030 | 0.64, 0.65 |

No run failed. Every sigma is at or under 0.9 mV and every worst at or under 2.8 mV, against
the specification's 4 mV. The npn arrays are now the largest share and grow with temperature,
so fast_hot keeps the least margin. If more is wanted, 64 instances a side would take their share
down by a factor of 1.4.

The bench measures the mean over the last 0.5 us of a 25 us run, and offset_drift_mv gives its
change over the 2 us before. The largest drift of these runs is 0.092 mV, at fast_hot in the
locked draw. With the first circuit it was 0.091 mV at fast_hot and 0.002 mV at tt and
slow_cold.
