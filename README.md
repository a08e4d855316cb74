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
                                │                              │ ptr_a/b[6:0], clr_a/b, bits_a/b[6:0]
                   ┌────────────┴──────────────────────────────┴─────────────────────────┐
 clk 500 MHz ─────►│ sar_logic (SystemVerilog, sg13g2_stdcell)                            │──► dout[6:0], dvalid
 rst_n ───────────►│                                                                      │
                   └──────────────────────────────────────────────────────────────────────┘
 vref (10 ohm) ──► vref_a and vref_b, each with its own cap_cmim decoupling behind a triode MOS
```

## 1. Results

The table below holds the specification's rows with the best figure found so far. Each figure names the run that made it and whether it comes from the schematic, the extracted layout or the model. Rows that are not met or not built stand in `signoff/pending`.

RESULTS_TABLE

## 2. Set-up

Two commands cover normal use.

| command | what it does |
|---|---|
| `make channel` | builds the netlists, the co-simulation library and the synthesised logic, then runs the whole channel at typical and prints ENOB, SNDR, SFDR and power (`CORNER=ss_cold` for another corner) |
| `make check` | everything CI runs before sign-off: Verilator lint, netlists, co-simulation library, synthesis and the Tcl tests |

`.ci/run` installs its packages, runs `make check` and then `signoff run signoff/channel.toml`, and prints `signoff/pending`.

## 3. Tools

The project needs the tools below on the path, with the process kit in `$PDK_ROOT/ihp-sg13g2`.

| tool | use |
|---|---|
| signoff | the project's sign-off: runs every bench at every corner and judges it against the locked limits. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything still failing is listed in `signoff/pending` |
| ngspice 45 | transistor-level benches, with d_cosim and `vlnggen` for the logic |
| xschem | netlists of the leaf cells |
| Verilator | lint and the co-simulated logic |
| Yosys, OpenSTA | synthesis of the logic and its power |
| tclsh 8.6, tcllib | measurement scripts and their tests |
| make, g++ | build |

## 4. Repository

The sources are arranged as follows.

| folder | contents |
|---|---|
| `xschem/` | leaf cells: follower, cdac, comparator |
| `spice/` | levels above the leaf cells: subsar, channel |
| `rtl/` | sar_logic and its co-simulation wrapper |
| `benches/` | ngspice decks and their Tcl post scripts |
| `scripts/` | Tcl measurement library, synthesis and power scripts |
| `tests/` | Tcl tests, test inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `signoff/` | configuration, the copy of the locked limits, and the pending list |
| `doc/` | design review, design notes |

## 5. Ports

The channel's ports are listed below.

| port | dir | description |
|---|---|---|
| vinp, vinn | in | analog input, CM 0.8 V, 0.8 Vpp differential full scale |
| vref | in | DAC reference, 0.47 V through 10 ohm |
| clk | in | 500 MHz bit clock, 50% duty |
| rst_n | in | active-low reset of the logic |
| dout[6:0], dvalid | out | offset-binary code and its strobe, 125 MS/s |
| vdd, vss | supply | 1.08 to 1.32 V |
