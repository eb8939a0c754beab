# Cavetta

Footed domino standard cells (NAND, NOR, AOI, OAI; jam-latch `_kj` and CDL `_kc` keepers)
for SKY130 on the 3.33 um rows of the OpenROAD-flow-scripts `sky130hs` platform.
The spec is `../shared/SPEC.md`.

## Two commands

    make library     # creates .venv, installs requirements.txt, builds and verifies every cell
    make test        # builds the library if needed, then runs the tests (CI: .ci/run)

Expected on PATH: `magic`, `netgen`, `klayout`, `ngspice`, `openroad`, `sta`, `iverilog`;
environment: `$PDK_ROOT` (with `sky130A`) and `$FLOW_HOME` (with `platforms/sky130hs`).
`make` stops with a message naming whatever is missing. `make -j` builds cells in parallel;
only cells whose sources changed are rebuilt.

## Pipeline (one module per stage)

| stage | module | output |
|---|---|---|
| technology facts | `cavetta/tech.py` (rules with their SKY130 names; rails, pin layer, tracks read from the hs LEF and `make_tracks.tcl`; well/implant edges measured from the hs GDS) | - |
| topology and sizing | `cavetta/topology.py`, data in `data/cells.yaml`, `data/knobs.yaml` | `build/cdl/<cell>.cdl` |
| layout | `cavetta/layout.py` (laygo2 `UserDefinedTemplate` on a `PlacementGrid` of the 0.48 site; GDS written with gdstk) | `build/gds/<cell>.gds` |
| verification | `cavetta/verify/{drc,extract,lvs}.py` | `build/{drc,ext,lvs}/<cell>/` |
| simulation | `cavetta/sim.py`, `cavetta/verilog.py` | `build/sim/<cell>/` |
| flow and reports | `cavetta/flow.py`, `cavetta/report.py` | `build/results/<cell>.json`, `reports/slice.md` |

Any GDS can be checked: `python -m cavetta drc|lvs|extract|sim --cell C [--gds FILE]`.

## Cell floorplan
Gates sit on the site grid, contacts on site edges. nfets 0.37-0.91 um, pfets 2.05-2.96 um,
nfet gate pads at y=1.185, pfet gate pads at 1.725, one met1 line over each diffusion row
(0.555; 2.145/2.515) and over each pad row, and a met2-only line over each rail. The two rows
are placed each on its own, right-aligned on the CLK column and the output inverter; an nfet
and a pfet of one input share one gate (one pad) where their centres meet, which the
evaluate chain seeks by stretching its nodes. A maze router joins nets with met1 or met2
along those lines and met2 between them, by negotiated congestion: nets may overlap at a
price that rises each round, contested steps grow a history cost, until no two nets clash.
Gaps under the spacing left between shapes of one net are filled. A placement that does
not route gets a site more at one or two site boundaries. Keepers (`pfet_01v8_hvt`) stay
a site from any `pfet_01v8` (hvtp.4). Input pins are the li1 gate pads, kept free of met1
for the router's access.

## Sizing (R5)
The keeper's conductance is `s` x the evaluate network's (pfet/nfet 2:1); below minimum W
the keeper's L is stretched (and kept out of the `pfet_01v8_hvt` bin L 0.5-1.0 um, W<0.55,
whose ss model fails its parameter check). The output inverter has fanout `t` over keeper
gates plus the 5 fF reference load. lvt nfets start at W=0.42 um: the combined model
library has no `nfet_01v8_lvt` bin below it, though R4 allows 0.36 um.

## Checks of the simulation
ngspice runs once per cell and corner (tt 25 C 1.8 V; ss 100 C 1.6 V) on the Magic RC
netlist: every input vector, Z < 10 % VDD at the end of precharge, > 90 % (f=1) or < 10 %
(f=0) at the end of evaluate, no glitch above 10 % VDD when f=0, no dip over 5 % VDD after
Z passed 50 %. Icarus runs the Verilog model on the same vectors and must agree.

## Status
Built and signed off (DRC, LVS, extracted sim at tt/ss): all twenty cells, the nand2/3/4,
nor2/3/4, aoi21/22 and oai21/22 functions with both keepers (`data/cells.yaml`).
Figures: `reports/slice.md`.
