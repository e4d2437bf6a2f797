# Acquire currents kicked the stage-1 reference

The first offset loop switched its 78 uA acquire tails and the matching PMOS load branches on and
off with series switches. Each acq edge pulled the shared ib1 gate line from 1.11 V to 1.95 V and
dipped the stage-1 collectors by 0.4 V.

Fix: the acquire branches run all the time and are steered between the stage-1 nodes and a dump
(vcc for the tails, gnd for the loads), so the reference and the load gates see no step. The
cost is 0.31 mA of standing current.
