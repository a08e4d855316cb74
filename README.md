# biela-track

biela-track is one channel of a time-interleaved SAR ADC on IHP SG13G2. It resolves 7 bits at 125 MS/s from a 0.8 Vpp differential input around 0.8 V, and eight of them are meant to be tiled into a 1 GS/s converter. A dynamic NMOS source follower buffers the input and serves two ping-pong sub-SARs in turn. Its input and output are grounded in a reset phase, so the load is charged by the sourcing device alone and the follower's bias no longer has to meet I = C·V/t (Toshiba Review, "Time-Interleaved SAR ADC Achieving Balance between High-Speed Sampling and Low Power Consumption", section 2.2, in translation). Each sub-SAR has a top-plate-sampled monotonic-switching CDAC and a PMOS-input StrongARM comparator. The sequencing logic is synthesisable SystemVerilog.

```
 vinp,vinn ──50Ω── ┌──────────────────────────┐ top_a    ┌────────────┐ ┌────────────┐
 (CM 0.8 V)        │ follower                 ├─────────►│ cdac A     │◄┤ comparator │◄── clk, en_a
                   │ input switches, hold     │          │ bit latches├►│ A          │
                   │ NMOS followers, sinks    │          └─────▲──────┘ └────────────┘
                   │ local phases from clk,   │ top_b    ┌─────┴──────┐ ┌────────────┐
                   │ delayed top-plate switch ├─────────►│ cdac B     │◄┤ comparator │◄── clk, en_b
                   └────────────▲─────────────┘          │ bit latches├►│ B          │
                                │ en_r en_s sel_a sel_b  └─────▲──────┘ └────────────┘
                                │                              │ ptr_a/b[6:0], clr_a/b, bits_a/b[6:1], held_a/b
                   ┌────────────┴──────────────────────────────┴─────────────────────────┐
 clk 500 MHz ─────►│ sar_logic (SystemVerilog, sg13g2_stdcell)                            │──► dout[6:0], dvalid
 rst_n ───────────►│                                                                      │
                   └──────────────────────────────────────────────────────────────────────┘
 vref (10 ohm) ──► vref_a and vref_b, each with its own cap_cmim decoupling behind a triode MOS
```

## 1. Results

The tables below hold the specification's rows with the best figure found so far. Each figure names the run that made it and whether it comes from the schematic, the extracted layout or the model. Rows that are not met stand in `signoff/pending`, with the cells not finished yet. The datasheet, `doc/datasheet.rst`, gives the same figures with the main curves.

The follower is drawn (`layout/follower.tcl`), and every channel bench simulates its extracted netlist. The comparator is drawn too (`layout/comparator.tcl`), but the drawn comparator decides nothing within the low phase at ss_cold and ss_hot, so the channel still simulates the comparator's schematic with its estimated wire loads. The cdac stays a schematic with its wire loads. "Extracted" below therefore means the extracted follower with the schematic comparator and cdac, and the specification's extracted rows stay open. The figures come from `signoff run signoff/channel.toml` in `.ci/run` on a clean clone (2026-12-22, commit 8126b6e).

| row | limit | tt | ss_cold | ss_hot | ff_hot | source | status |
|---|---|---|---|---|---|---|---|
| enob_typical | >= 5.5 bit at tt | 6.62 | | | | extracted follower, channel bench | met |
| enob_corners | >= 5.0 bit | 6.62 | 6.16 | 6.42 | 5.41 | extracted follower, channel bench | met with the comparator's schematic; ff_hot loses 1.2 bit to codes at the ends of the DAC's range (dac-range); with the drawn comparator extracted, before the plate reset, missed at ss_cold and ss_hot (3.83 and 4.84 bit, channel bench with the comparator's layout key), pending as extracted-channel |
| enob_stretch | >= 5.8 bit at tt (stretch) | 6.62 | | | | extracted follower, channel bench | met |
| channel_power | <= 2.5 mW at tt | 3.65 | | | | extracted follower: 2.23 mW analog plus 1.42 mW for the routed logic from report_power on its database with clock tree and parasitics | missed, pending |
| follower_thd | <= -45 dBc | -59.2 | -50.6 | -50.6 | -58.9 | extracted, follower bench | met with the top plates grounded in reset; the follower bench's figures hold for idle DACs, and the held output in the whole channel was not judged again |
| comparator_delay | <= 0.9 ns | 0.426 | 0.805 | 0.722 | 0.285 | schematic with wire loads, each corner's own common-mode range, comparator bench | withheld at ss_cold, where the bench's 0.5 mV case decides too late for its bit latch, pending |
| comparator_offset | sigma <= 4.0 mV, 50 samples at tt | 3.16 | | | | schematic with wire loads, offset bench | met on the schematic at 0.3 V common mode; the drawn comparator, extracted, fails it at 0.2 V and below, where bits 5 to 0 are decided, pending as layout-comparator and extracted-channel |
| model_sndr | >= 34 dB, 3 samples | 37.8 to 40.6 | withheld | 34.2 to 37.2 | withheld at samples 1 and 2, 38.9 at sample 3 | model, parameters from block runs (extracted follower, schematic comparator and cdac), model bench, .ci/run on 9d24762 | met at tt; at ss_hot and ff_hot sample 3 the model's lean has the sign opposite to tt's (note 30); pending |
| model_agreement | within 0.5 bit at tt | 0.290 | | | | model against the extracted channel, model's noise off (0.314 bit with it on), agreement bench, .ci/run on 9d24762 | met with the comparator's lean in the model (design notes, note 30) |
| logic_code_errors | 0 | 0 of 4096 | | | | RTL around the model, logic bench | met |
| logic_reset_unknowns | 0 | 0 | | | | RTL and synthesised netlist in Icarus, reset bench | met |
| logic_setup_slack | >= 0 ns | 0.230 slow, 0.468 fast | | | | routed logic, flow bench | met |
| logic_hold_slack | >= 0 ns | 0.230 slow, 0.073 fast | | | | routed logic, flow bench | met |
| logic_route_violations | 0 | 0 | | | | routed logic, flow bench | met |

Rows of the project's own configuration, from the design reviews:

| row | limit | tt | ss_cold | ss_hot | ff_hot | source | status |
|---|---|---|---|---|---|---|---|
| top_plate_open | <= 0.9 ns | 0.502 | 0.822 | 0.888 | 0.344 | extracted, phases bench | met |
| top_plate_reset | <= 1.5 mV | 0.078 | 0.540 | 0.687 | 0.059 | extracted, phases bench, difference of the two plates at the end of reset | met |
| sink_headroom | >= 0.95 | 0.898 | 0.863 | 0.893 | 0.844 | extracted, follower bench | missed, pending |
| reference_error | <= 1.5 mV | 2.49 | 3.29 | 6.01 | 2.29 | extracted follower, channel bench | missed, pending |
| subsar_bit_errors | 0 | 0 | 0 | 0 | 0 | schematic, 192 cases at every corner, subsar bench | met |

The drawn cells have configurations of their own, `signoff/follower.toml` and `signoff/comparator.toml`, each with the four corners and one row on the block alone.

| cell | DRC | LVS | row | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|---|---|
| follower (26,136 um2) | clean | match | follower_open <= 0.9 ns | 0.502 | 0.824 | 0.889 | 0.343 | signed off (SIGNOFF PASS) |
| comparator (2,585 um2) | clean | devices matched by netgen, refused while the schematic keeps its wire loads | block_delay <= 0.9 ns, 3 mV of both signs | 0.537 | none | none | 0.359 | open, pending |

Each top-plate switch of the follower has an always-off dummy of the same drawing beside it, fed from the other output, so the feedthrough of the follower outputs into the floating top plates cancels between the two sides (design notes, note 15). Each top plate is now grounded in its sub-SAR's reset by a drawn stack: a plate device on a reset line of its own sub-SAR, in series with a device on clk that lets go when clk falls (note 29). The plates no longer keep the previous sample at the slow corners, follower_thd is met at every corner (-50.6 dBc at ss_cold and ss_hot in the follower bench, whose DACs stay idle), the two plates end the reset within 0.7 mV of each other (top_plate_reset), and the channel gains about a bit at ss_cold and ss_hot. Without the memory, A's and B's held gains parted at the slow corners, so A's boost nodes moved next to row 1, two MOS loads on open_a make A open with B, and A's plate tracks carry as much wiring as B's; the two sub-SARs' amplitudes now agree within 0.7 % at every corner. The plate devices add about 10 fF to each plate, so the held peak now reaches the ends of the DAC's range at ff_hot, where ENOB falls from 6.64 to 5.41 bit. A higher vref clears the range but cost THD at ss_cold in the follower bench, so vref stays at 0.47 V and the range stands in `signoff/pending` as dac-range. With the drawn comparator extracted as well, before the plate reset, the channel read 6.31, 3.83, 4.84 and 6.51 bit at tt, ss_cold, ss_hot and ff_hot, because the drawn comparator decides late at the slow corners (note 13). The logic with its clock tree draws 1.42 mW at tt, and three attempts at the analog power saved at most 0.16 mW (note 20). The cdac's default pulse lasts 0.18 ns at the slow corners against the plan's 0.1 ns (note 21). Before the plate reset, with A's top-plate opening 29 ps after B's, the bin-1 spur read -48.7 dBc against -55 dBc, but it read -49.5 dBc without the skew as well, from a 0.7 % gain mismatch between A and B (note 24); the channel now reads -53.0 dBc at tt without skew, and the skewed run was not repeated. `make crossed` runs the crossings of the ranges outside CI (note 28). Before the plate reset every block worked there, enob_corners held with 5.22 bit at its worst, ss with bcs passives, follower_thd read -43.0 dBc at that crossing, the comparator bench withheld its delay there as at ss_cold, and sink_headroom and reference_error were missed at every crossing. With the plate reset, the phases bench was run again at the four crossings (openings by 0.818 ns, plates within 0.43 mV of each other at the end of reset), and the follower and channel benches at ss_cold_bcs: follower_thd reads -45.6 dBc and the channel 6.36 bit there. The model now has the comparator's lean towards the side already switched, from a block run of the sub-SAR on the drawn follower's plates, and model_agreement reads 0.290 bit at tt; that block run refuses its own figure at ss_cold and ff_hot samples 1 and 2, where model_sndr is withheld, and reads a lean of the opposite sign at ss_hot (note 30).

<p><img src="doc/images/follower.png" width="400" alt="follower layout"> <img src="doc/images/comparator.png" width="400" alt="comparator layout"></p>

## 2. Set-up

Two commands cover normal use.

| command | what it does |
|---|---|
| `make channel` | builds the netlists, the co-simulation library, the synthesised and the routed logic, then runs the whole channel at typical and prints ENOB, SNDR, SFDR and power (`CORNER=ss_cold` for another corner) |
| `make check` | everything CI runs before sign-off: Verilator lint, netlists, layouts, co-simulation library, synthesis, the logic through the stock OpenROAD flow (`make flow`) and the Tcl tests |
| `make logic`, `make reset` | the logic's self-checking bench around the model, and its Icarus reset test |

The runs below are too long for CI or feed other documents, so they are make targets whose results are recorded in `doc/design_notes.rst`.

| command | what it does |
|---|---|
| `make loop` | one-bit loop at ss_hot and ss_cold |
| `make interface` | setup and hold of the control latches at ss_cold and ff_hot, and the cdac's default pulse and pointer margin at every corner |
| `make offset-yield` | 300 offset samples, and the share of A-B pairs within 8.2 mV |
| `make crossed` | each block's shortest bench, and the follower and channel benches, at the crossings of the supply, temperature, process and passive corners |
| `make flow-delays` | the routed logic's clock-pin-to-port delays at the slow, typical and fast Liberty, which the channel bench takes as its logic delay |
| `make model-linearity` | a 32,768-point ramp on the model: DNL, INL and the code density around plus and minus 3/4 of full scale (`CORNER=tt` by default) |
| `make model-sweep` | the model's SNDR against input frequency at every corner, in `build/model/sweep.csv` |
| `make model-yield` | model_sndr over 300 drawn offset pairs of both comparators |
| `make channel-skew` | the channel with A's top-plate opening 30 ps late, for the bin-1 spur |
| `make pictures` | the layout pictures in `doc/images/` |
| `make curves` | the datasheet's curves in `doc/images/`: the channel's spectrum at tt, the comparator's delay against input and the model's SNDR against frequency; it installs matplotlib into `build/plotenv` |

`.ci/run` installs its packages, runs `make check` and then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. It fails unless every configuration ends SIGNOFF PASS or SIGNOFF OPEN. On a clean clone with nothing else running, `.ci/run` took 90 minutes on 8 cores (5,387 s, 501 CPU-minutes), three times the 30 minutes aimed at (design notes, note 26). The channel's four extracted runs take 11 to 14 minutes each on one thread, and the model bench's twelve runs, the agreement bench, the follower and comparator benches, the 50 offset samples and the planted faults, one of which reruns the channel at every corner, follow on the remaining cores.

## 3. Tools

The project needs the tools below on the path, with the process kit in `$PDK_ROOT/ihp-sg13g2`.

| tool | use |
|---|---|
| signoff | the project's sign-off: runs every bench at every corner and judges it against the locked limits. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything still failing is listed in `signoff/pending` |
| ngspice 45 | transistor-level benches, with d_cosim and `vlnggen` for the logic |
| xschem | netlists of the leaf cells |
| Verilator | lint and the co-simulated logic |
| Yosys, OpenSTA | synthesis of the logic |
| OpenROAD and its flow (`$FLOW_HOME`) | the logic through the kit's stock flow, its slack and its power from the routed database |
| Icarus Verilog 13 | the real-number model, the logic's bench and its reset test |
| Python 3 with matplotlib | the datasheet's curves only (`make curves` installs matplotlib from the package registry into `build/plotenv`); CI does not use it |
| Magic | layout of the follower and the comparator, drawn by one Tcl script each with the kit's device generators |
| KLayout, Netgen | DRC and LVS inside `signoff`, and the pictures of the layouts (`make pictures`) |
| tclsh 8.6, tcllib | measurement scripts and their tests |
| make, g++ | build |

## 4. Repository

The sources are arranged as follows.

| folder | contents |
|---|---|
| `xschem/` | leaf cells: follower, cdac, comparator |
| `layout/` | Magic scripts of the drawn cells: follower, comparator |
| `spice/` | levels above the leaf cells: subsar, channel |
| `rtl/` | sar_logic and its co-simulation wrapper |
| `model/` | the real-number model of the channel's analog macro, its bench and the long model runs |
| `flow/` | the stock OpenROAD flow's settings and the logic's SDC |
| `benches/` | ngspice decks and their Tcl post scripts |
| `scripts/` | Tcl measurement library, synthesis and power scripts |
| `tests/` | Tcl tests, test inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `signoff/` | configurations (channel, and the drawn follower and comparator), the copy of the locked limits, the pending list, and the crossed-corner sweep in `signoff/sweeps/` |
| `doc/` | datasheet, design review, design notes, pictures and curves |

## 5. Ports

The channel's ports are listed below.

| port | dir | description |
|---|---|---|
| vinp, vinn | in | analog input, CM 0.8 V, 0.8 Vpp differential full scale |
| vref | in | DAC reference, 0.47 V through 10 ohm |
| clk | in | 500 MHz bit clock, 50% duty |
| rst_n | in | active-low reset of the logic |
| dout[6:0], dvalid | out | offset-binary code and its strobe, 125 MS/s; dout is whole while dvalid is high (2 ns of every 8), and bits 6 to 1 move 3 ns after dvalid falls; after reset dvalid first rises at the 14th rising clk edge, with B's first whole conversion |
| vdd, vss | supply | 1.08 to 1.32 V |
