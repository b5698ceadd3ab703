# Antenna check

Every drawn block is run through the kit's KLayout antenna deck, `rule_decks/antenna.drc` of the kit's DRC folder, which the kit's `run_drc.py` drives as it drives the main deck. `make antenna` runs it on the GDS in `build/layout` of each block that `DRAWN_BLOCKS` in the Makefile names, with KLayout on one thread, and `.ci/run` runs it after `make build`. `tools/antenna.py` runs the deck once a block, with the block's top cell named after its GDS, and counts the items of the report database that the deck writes. The target fails on any item, and also when the deck cannot run, writes no report, or writes one that cannot be read as a report database. The kit's script exits 1 both on results and on its own failures, so the report decides. Each block's report and logs are kept in `build/antenna/BLOCK`.

## Rules

The deck checks the ratio of the area connected to a gate to the area of that gate, net by net, with the limits of the kit's rule file `sg13g2_tech_default.json`. Metal and via areas add up from Metal1 (or Via1) to the layer in question, and a net counts as protected when it holds more than 0.16 um2 of diffusion.

| Rule | Checks | Limit |
|---|---|---|
| Ant.a | GatPoly over field oxide to gate area | 200 |
| Ant.c | Cont to gate area | 20 |
| Ant.b | cumulative metal to gate area, no diode, Metal1 to TopMetal2 | 200 |
| Ant.e | cumulative metal to gate area, with a diode | 20,000 |
| Ant.d | cumulative via to gate area, no diode, Via1 to TopVia2 | 20 |
| Ant.f | cumulative via to gate area, with a diode | 500 |
| Ant.g | area of a protection diode on a gate net | at least 0.16 um2 |
| Ant.h | an N+ protection diode in NWell | not allowed |
| Ant.i | a P+ protection diode outside NWell | not allowed |

## Results

`make antenna` on odisyn_core, the core with its supply mesh as drawn from the tree at commit 31da51e, reported no item and took about 10 s.

| Block | Items | Largest ratio, no diode | Largest ratio, with a diode |
|---|---|---|---|
| odisyn_core | 0 | 1.7 of metal (Ant.b), 0.07 of via (Ant.d) | 18 of metal (Ant.e), 0.48 of via (Ant.f) |

The largest ratios come from a second run of the same deck with every ratio limit set to zero, so that each gate is reported with the ratios of its net. Inside the core only the 68 dummy units have their gates on a net with diffusion (VDD), and the supply mesh gives them the ratio of 18. VBP, VBC and the 38 switch gate lines are driven from outside the block, by the bias generator and the latches, so the core alone sees them unprotected. The largest of them, 1.7, is on a cascode finger, and poly and contacts stay below 1.3 (Ant.a) and 0.2 (Ant.c). In the whole DAC the drains of the bias generator and of the latch drivers protect these nets.

```
python3 -c "import json; d = json.load(open('$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json')); d['drc_rules'].update(Ant_a=0, Ant_b=0, Ant_c=0, Ant_d=0, Ant_e=0, Ant_f=0); json.dump(d, open('zero.json', 'w'))"
klayout -b -r $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/antenna.drc -rd threads=1 -rd drc_json_default=zero.json -rd drc_json=zero.json -rd topcell=odisyn_core -rd input=build/layout/odisyn_core.gds -rd report=zero.lyrdb -rd log=zero.log
```
