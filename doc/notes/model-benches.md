# Model, noise and power benches

Failures met while the model, yield, noise and power benches were built, each with its cause and fix.

| Failure | Cause | Fix |
|---|---|---|
| The first model bench stopped with `&plus: no such variable` after its conductance runs | every `op` in a `.control` block opens a new plot, so a vector made with `let` before it is no longer visible | each value is written to `conductance.txt` right after its own `op` |
| The yield bench took 168 s for 200 arrays, most of it in Icarus | the model updates both outputs every STEP_NS, and 0.05 ns steps over 200 ramps of 256 codes are 20 million updates | the yield bench sets STEP_NS to 2 ns. The update is the exact first-order step for any step size, so the settled readings are unchanged, and the bench takes about 60 s |
| The model would not compile in Icarus (syntax error at the loop index) | `cell` is a reserved word of Verilog configurations | the loop index is `k` |
| The first noise run was void: `noise simulation(s) aborted` | `.noise` needs an input source with an AC value, and VCODE has none | the deck adds VNOISE, a source of its own, which only serves as the input; the output noise is all that is read |
| The column loads added their own thermal noise to the estimate | an ideal resistor makes noise in ngspice | the loads in `benches/environment.inc` are `noisy=0`, which changes no DC or transient result |
| A power run with the logic's current read by a 0 V source in series with its supply failed gmin stepping and fell back to source stepping, and it had run more than twice as long as the deck with one supply when it was stopped | the operating point of the latches and gates is fragile, and the extra branch changed the path that gmin stepping took | the logic has a supply source of its own at {vdd}, which keeps the operating point of the deck with one supply (dynamic gmin stepping, then the transient at about 620 s) |

The power waveform of the deck with the routed gates was looked at for 300 ns at tt_1v20_27c, high range (a copy of the deck that `.ci/run` wrote, cut short and with the nodes saved). D0 moves 0.38 ns after CLK rises, the MSB switch gates cross 0.20 to 0.25 ns after CLK falls, the output kicks about 120 uA the wrong way at each edge and then settles, the MSB common node dips from 0.553 V to 0.481 V, VBP moves by less than 0.2 mV, and the logic's supply current peaks at about 2 mA on each clock edge.
