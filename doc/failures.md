# Ikadro design failures

Each failure seen while building the design is kept here with its cause and its fix. Figures come from the schematic unless a line says otherwise, and each names the run that showed it.

## 1 Closed loop bring-up

### 1.1 Operating point of the kit cells

The first loop deck, with the behavioural DCO of `benches/models/dco_model.sp` and transistor blocks elsewhere, found no operating point at tt. Gmin and source stepping both failed and every node came back as NaN. The extracted kit cells (BUFx2 and INVx1 from the kit's `.sp` netlist) have internal nets that reach the rest of the cell only through capacitors. The block benches of the sampler, counter and receiver showed the same at ss and ff.

Fix: every loop run starts with `uic` behind a 20 ps supply ramp, which is a power-up, and holds the logic in reset for eight reference cycles while the receiver's coupling settles. Voltages are never preset with `.ic`, which set off the same gmin stepping.

### 1.2 Time step collapse at the falling reference edge

With `uic`, the default sparse solver stopped at the first reference edge (`timestep too small`). KLU with a 10 GΩ shunt on every node passed that edge, but trap integration then stopped 23 ps after a falling reference edge (20.02 ns and 36.03 ns in two runs). The same deck without the counter ran 40 ns cleanly, and with the counter and gear integration it ran 40 ns in 90 s. The counter is gated in the phase loop, so its retimer sees the reference with its clock stopped.

Fix: the loop deck runs KLU with `rshunt=1e10` and gear integration. The logic's outputs reach their kit buffers through 100 Ω, and the bridges into the logic have a hysteresis of 14 % of the supply, so that an edge makes exactly one event.

### 1.3 Behavioural stand-ins of the small blocks

The first plan closed the loop with every block behavioural. The stand-ins of the receiver, sampler (an XSPICE flip-flop behind a comparator), counter and output buffer stalled the solver at 0.75 ns, with steps of 1e-15 s. The transistor blocks had their benches by then, so the bring-up went from the behavioural DCO with transistor blocks straight to the whole transistor loop.

### 1.4 Behavioural DCO at DC

The behavioural DCO integrates its frequency into a phase node. Its first enable was a tanh of the enable voltage, which leaves about 1e-15 of full scale when disabled. That drove 2 µA into a 1 TΩ node at DC, a phase of 2 MV, and the operating point failed. Fix: the frequency source is switched exactly off below half supply, and the phase node is held by 1 GΩ.
