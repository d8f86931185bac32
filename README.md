# flintmux

A small transmit-cell kit for the IHP SG13G2 open PDK, for an optical-link chip
team: row cells on the kit's CoreSite (0.48 x 3.78 um) that abut and mix with
`sg13g2_stdcell` in an OpenROAD block (serialising half-rate 2:1 mux, 2:1 muxes,
tri-state inverters and buffers, delay cells), and pad-pitch slices that stack
beside an `sg13g2_io` pad (driver slice, termination, bias, swing reference,
tap/decap/fill/tie). Every cell ships a hand-written CDL, generator source, LEF,
Verilog with specify blocks, Liberty from our own ngspice runs and a one-page
datasheet. The contract is `../shared/STATEMENT_OF_WORK.md`.

## Two commands

    make          # set up (first run), then build every cell and view into build/
    make check    # the whole verification (pytest): DRC, LVS, extraction, simulation, ...

`.ci/run` runs the same on a clean clone, prints each stage's time and ends with
`N passed, N failed`. On 2 cores it does not end within the statement of work's 60 minutes:
the last measurement took 109 min (reports/ci_time.md; a row of the unmet list).

Needs: the IHP SG13G2 kit at `$PDK_ROOT/ihp-sg13g2` (default `PDK_ROOT=/opt/pdk`),
Python 3.11 and on PATH `ngspice magic netgen iverilog verilator openroad sta klayout`.
`make setup` checks each and names what is missing in one line.

## In an OpenROAD-flow-scripts design

After `make` in a clone (it builds the GDS, which is not committed), three lines in
the design's `config.mk` (platform ihp-sg13g2):

    export FLINTMUX_HOME = /path/to/flintmux
    include $(FLINTMUX_HOME)/lib/flintmux.mk
    export DONT_USE_CELLS += $(FLINTMUX_KIT_PEERS)

`lib/flintmux.mk` sets `ADDITIONAL_LEFS` (cells/*/*.lef), `ADDITIONAL_GDS`
(build/gds/), `ADDITIONAL_TYP_LIBS` / `_SLOW_` / `_FAST_` (lib/flintmux_<corner>.lib) and
`CDL_FILE` (the platform's stdcell CDL followed by our hand CDLs, made into
build/orfs/ when a target needs it). Each of our `.SUBCKT` lines lists the cell's Verilog
ports in their order, then VDD VSS, as the kit's stdcell CDL does (e.g. `flintmux_mux2tg_1
X A0 A1 S VDD VSS`, like `sg13g2_mux2_1`), so a netlist instantiating by position wires ours
as it wires the kit peer. On this platform synthesis reads only the
`ADDITIONAL_<CORNER>_LIBS`: plain `ADDITIONAL_LIBS` gives none of our cells. The third
line is optional: it puts the kit cells ours replace (sg13g2_mux2, einvn, ebufn) on
DONT_USE so synthesis maps onto ours. A missing GDS stops make with one line naming it
and saying to run `make`. The tx4 block (`make block`, `blocks/tx4/config.mk`) takes
the same include. `tests/test_orfs_include.py` runs ORFS's own gcd design (copied
out of `$FLOW_HOME`) through synthesis with these lines and counts our cells.

## Make targets

| target | what it does |
|---|---|
| `setup` | creates `.venv` (git-ignored) and installs `requirements.txt` (every package pinned); checks kit and tools |
| `build` (default) | regenerates every cell's GDS into `build/gds/` from its generator (`python -m flintmux build`), the LEF and datasheets into `build/views/cells/<name>/`, and each datasheet's layout picture into `build/datasheets/`; it never writes `cells/` or `lib/` |
| `views` | the deliberate update of the committed views: LEF (`python -m flintmux.views.lef --commit`) and datasheets (`python -m flintmux.views.datasheet --commit`) into `cells/<name>/`; review the diff, then commit |
| `views-liberty` | characterizes and writes the committed Liberty (`python -m flintmux.char --commit`: `cells/*/*.lib`, `lib/*.lib`; tens of minutes) |
| `char` | characterizes into `build/views/` (compare with the committed files before `views-liberty`) |
| `drc` | one batched GDS with every cell as an abutment array, the kit's `run_drc.py --no_density`; counts violations from the `.lyrdb` |
| `lvs` | the kit's `run_lvs.py` for each cell against `cells/<name>/<name>.cdl`, and that CDL's port order |
| `sim` | Magic extraction, then the extracted netlist in ngspice against the Verilog model at typ and slow |
| `check` | all of the above and the harness's own failure proofs, as pytest tests, with a summary table |
| `unmet` | every goal check measured now against the unmet list (`python -m flintmux.verify.unmet --measure`) |
| `release` | a versioned bundle (LEF, Liberty, Verilog, CDL, GDS, datasheets) in `build/release/flintmux-<version>/` and `.tar.gz`; refused with one line while `reports/unmet.toml` holds a row |
| `mc` | Monte Carlo of the delay chains' and muxes' arcs (`python -m flintmux.char.mc --commit`) into `reports/mc.toml` / `reports/mc.md`; `MC_CELLS="..."` picks cells (merged into the reports) |
| `clean` | removes `build/` |

`python -m flintmux {build,drc,lvs,sim} [CELL ...]` runs one step on chosen cells.

Committed views and regenerated ones are kept apart so a check can fail: `make check`
compares the committed `cells/<name>/<name>.lef`, `datasheet.md` and `*.lib` (and `lib/`)
with the ones regenerated from source into `build/`; nothing but `make views` /
`make views-liberty` writes the committed files (`python -m flintmux.views.lef --check`
compares the LEF alone). Equal to regenerated is no check of a figure (a renderer fault moves
both sides): the Liberty's entries and the datasheets' figures are each also compared with a
simulation of the extracted cell (Checks that cannot be fooled, below).

## Layout

    template/flintmux.toml   the row/slice template every generator reads (numbers + sources)
    flintmux/                the package, in layers; each imports only from itself and the layers
                             below (tests/test_layers.py checks it, and that there is no import circle)
      errors.py conditions.py logic.py   foundation: FlowError, corners and table axes, Liberty functions
      layout/                layer 1: tech (rules, layers), template, draw (klayout.db primitives, RowCell
                             canvas), generators/ (one per cell family: place / route / add_pins),
                             library (the cell list), vectors (functional stimuli), build (GDS),
                             slicecell (the pad-pitch slice frame)
      verify/                layer 2: kit (kit DRC, kit LVS, Magic extraction), funcsim (extracted SPICE
                             vs Verilog), damage (damaged copies), xor (not a kit cell), vlint (Verilog),
                             crossviews (Liberty arcs vs specify, Liberty function vs Verilog),
                             unmet (the unmet list and its goal checks), libcheck (every Liberty
                             entry against its own simulation of the cell), sheetcheck (each row
                             cell's datasheet figures on libcheck's bench), biasdc (bias holds, the
                             tunable delay curve, bias DC), slices/slicebench (slice
                             LVS without devices, decap/tie/swing-reference DC benches)
      views/                 layer 2: lef, liberty (writer/reader), libread, datasheet, slicesheet, release (bundle)
      char/                  layer 3: core (our ngspice characterization -> views.liberty), prbs
      block/                 layer 4: flow (the tx4 block through ORFS, DRC, LVS, STA, SDF sim),
                             padstack (the slice column beside a kit IO pad, klayout.db)
      tools.py               foundation: every external tool call (timeout, log, one error line)
      __main__.py            the command line on top: python -m flintmux {build,drc,lvs,sim}
    lib/flintmux.mk          the ORFS include (LEF, GDS, Liberty, CDL for a design's config.mk)
    cells/<name>/            per cell: <name>.cdl (hand-written), <name>.v, later .lef, *.lib, datasheet.md
    tests/                   pytest; tests/cases/ our inputs, tests/fixtures/ files from elsewhere

Liberty is read by our own `views/libread.py` (and `views/liberty.py` for our tables).
`liberty-parser` 0.0.29 (PyPI) was evaluated as its parser (issue 15; the figures below were
measured then, at 6527a1f, and are not re-measured) and not adopted. Put
behind libread's interface by a 30-line adapter (a pytest plugin swapping `libread.parse`),
it passed the 333 tests that read Liberty (test_liberty_conventions, test_sta_reading,
test_verilog, test_datasheet, test_unmet, test_char_compare, test_views) and gave the same
groups, attributes and strings for our library file. Why not: it parses 8x slower (the kit's
1.7 MB `sg13g2_stdcell_typ_1p20V_25C.lib`: 2.26 s against 0.27 s; our library 0.38 s against
0.04 s; those 216 tests 38 s against 29 s, one shared core), and the kit's file is parsed in many processes
of a CI run (datasheets, unmet goals, benches, crossviews); it would replace only the
70-line tokenizer and grouping (the table, lookup and arc helpers stay ours); it brings
`sympy` and `lark` into the pinned set; and it is GPL-3.0-or-later. It is therefore not in
`requirements.txt`.

## Template (statement of work item 1)

`template/flintmux.toml` fixes the numbers; each carries its source.
Row: CoreSite 0.48 x 3.78 um (checked against the kit LEF by a test), 0.44 um
Metal1 rails centred on the row edges like the kit's (so rails abut), pins on
Metal1, **taps in the rails** (every row cell carries its substrate tie under VSS
and its NWell tie under VDD across its full width, so no tap cells are needed and
LU.a/LU.b hold in any mix). Slice: width is the SIZE of `sg13g2_IOPadOut16mA` in
the kit's `sg13g2_io.lef`, read at build time (80 um today; a test feeds a
widened LEF and sees 90 um); height 40 um, supplies on Metal3 straps, bias on its
own Metal4 track, pins on Metal2, a tie ring per slice.
The slice frame (`layout/slicecell.py`): VSS/VDD straps centred on the bottom/top
edges (a column alternates mirrored copies, so each edge strap is shared), Metal2
spines (VSS left, VDD right) joining every strap of a column, the VBIAS track plus a
Metal4 spine at mid-width, and (tie policy) a substrate tie under VSS and an NWell
tie under VDD; everything else stays half a spacing inside the boundary.

## Generators

PDKMaster + c4m-flexcell were tried first. Their canvas cannot reach the
3.78 um CoreSite row ("Not enough height for fitting one row"; narrower rails
give Cnt/pSD/LU errors), so row cells are drawn with `klayout.db`; design-rule
values still come from c4m-pdk-ihpsg13g2's technology object. Each datasheet
records its cell's generator and why.

## Verification choices

- DRC: kit `run_drc.py --no_density --mp=N`, one run over a GDS holding every cell
  as three abutted copies between kit `sg13g2_inv_1` cells plus an X-mirrored row
  sharing the VDD rail. Zero violations required, counted from the report database.
  Shown to bite at the rule (`tests/test_damage.py`, one batched run of damaged copies):
  each cell's copy with a Metal1 gap closed one manufacturing grid step (the kit's grid, from
  c4m's technology) below M1.b (`layout/tech.py` RULES) is flagged M1.b, and its copy with the
  same gap at exactly M1.b is not; likewise a GatPoly gap against Gat.b (kept Gat.d from
  Activ). Each copy breaks one layer and holds the other at exactly its rule, and is flagged
  on the broken layer's rules only.
- LVS: the kit's KLayout deck, against the hand CDL (never one derived from layout);
  the verdict is parsed from a fresh run directory each time. The deck pairs pins by name
  and never reads the order of a `.SUBCKT` line, which is what a netlist instantiating the
  cell by position relies on; so every LVS the project runs (`verify.kit.run_lvs`: cells,
  slices, the pad column; the tx4 block and the transmitter core, whose CDLs carry our
  masters) also requires each of our cells' `.SUBCKT` line in the CDL to list the cell's
  interface (`CellSpec.ports`: its Verilog module's ports, then VDD VSS, the kit's rule,
  which `tests/test_cells.py` checks on the kit cells ours replace), and fails otherwise
  with one line naming the cell and both orders (issue 30).
- Extraction: Magic (`extract all`, `ext2spice cthresh 0`), because it is fast
  (0.3 s/cell), writes X-device netlists that simulate directly with the kit's
  models, and the flow notes measured it against the kit's Liberty (8-15 % slower
  than schematic, as expected). klayout-pex needs Python 3.12 and a second venv.
- Simulation: one ngspice process per cell and corner: typ = `mos_tt`, 1.20 V,
  25 C; slow = `mos_ss`, 1.08 V, 125 C. Tri-state outputs are judged Z when a copy
  with a weak pull-up and a copy with a weak pull-down disagree; a 1 needs both copies above
  0.8 VDD, a 0 both below 0.2 VDD (`verify/funcsim.py` HI_FRAC, LO_FRAC: each level shown to
  bite 1 mV past it and not 1 mV inside, for each copy, at both corners). A damage that only
  the slow corner sees (flintmux_dly2_1's output bridged to VSS by a resistor its pull-up beats
  at typ but not at slow) passes typ and fails slow, named at slow (`tests/test_damage.py`).

## Checks that cannot be fooled (issue 14)

Each is shown to fail by a test that plants the damage in a copy (`tests/cases/plants.toml`
and the other case files), never in a committed file:

- Template against the kit: the [row] rail layer, width and centring equal the VDD/VSS
  rails of every kit CoreSite macro in `sg13g2_stdcell.lef`, and every kit signal pin has a
  shape on the template's pin layer (`tests/test_template.py`; rail_width 0.40, rail or pin
  layer Metal2 are caught). `rail_layer`, `pin_layer` and `tap_policy` are read by the row
  frame (`layout/draw.py`), which refuses values it cannot draw; every [row] and [kit] key is
  read by some module (a test), and every [slice] key by the slice frame or a slice
  generator (`tests/test_slices.py`). rail_width 0.40 in a repository copy also makes every committed LEF stale
  after `make build` (`tests/test_views.py`).
- Verilog specify against Liberty (`verify/crossviews.py`): each Liberty arc maps to one
  specify entry: combinational and three-state arcs to `(P => O)`, `rising_edge`/`falling_edge`
  to `(posedge|negedge CK => (O +: D))` with D the ff's `next_state`, `setup_rising` to
  `$setup(D, posedge CK, ..)`, `hold_falling` to `$hold(negedge CK, D, ..)`. Missing, extra and
  unreadable entries fail, for every per-cell and library Liberty file.
- Liberty entries against an independent simulation (`verify/libcheck.py`, see Liberty below):
  delays and transitions of both edges, energies, pin capacitances and ranges, leakage and
  setup/hold of both data edges, every committed per-cell file at every corner; swapped edges,
  a halved table, a minimum written for a mean, a swapped sense are caught by value, never by
  comparison with the regenerated library (`tests/test_libcheck.py`).
- Datasheet figures against simulation (`verify/sheetcheck.py`, issue 31). The datasheet test
  (`tests/test_datasheet.py`) compares a committed page only with its renderer's output, so a
  renderer that swaps rise and fall, scales a delay or reads the faster side state of an arc
  passes it. `python -m flintmux.verify.sheetcheck [--committed] [CELL | FILE.md ...]` reads a
  row cell's page as text and simulates what it states on libcheck's bench (its extraction,
  calibrated kit-buf_1 input driver, decks, cache and tolerance `libcheck.TOL`), at the slew and
  load the page's timing heading states: every row of the timing table at each corner it shows
  (typ and slow delays, typ transitions, rise and fall) against the worst side state of the arc,
  as the Liberty's unconditional group states it; each setup/hold row by libcheck's bracket;
  every arc of the function has its row and every row is an arc; the input pin capacitances,
  the leakage (the bias cell's static power) and our row of the kit comparison. `make check`
  (`tests/test_sheetcheck.py`) runs it on every committed row-cell datasheet in the background
  (report `build/sheetcheck/committed.json`), rejects the three pages of shared case
  c-datasheet-figures (`tests/fixtures/c-datasheet-figures/`: tinv_1 rise and fall swapped,
  tbuf_4 A -> Y halved, mux2tg_1 S -> X written from its faster side state) at the damaged row,
  and sets one figure of each kind one printed step past and inside its limit (fail, pass). What
  it does not see: a swap or factor that moves no figure by more than the tolerance (rise and
  fall swapped on an arc whose two edges are within 10 % of each other). Not simulated: the
  natural-load table (another slew, and a load that adds the output's own Liberty capacitance),
  the Monte Carlo table (its own bench, `reports/mc.toml`), the Limits (conventions, not
  measurements) and the tri-state outputs' Z capacitance.
- Liberty `function`/`three_state` against the Verilog model in iverilog over the whole truth
  table; a cell with `ff` groups is driven through a fixed 200-step walk of clock and data
  changes while the Liberty side keeps the ff states.
- XOR against every kit cell (`verify/xor.py`): an equal cell fails, and so does a near copy,
  whose XOR on Activ/GatPoly/Metal1 is below 0.25 of its own area on those layers (ours sit at
  0.42 .. 0.87: each cell's closest kit cell in `reports/xor.md`, written by `python -m
  flintmux.verify.xor --write`, which the test requires to equal the XOR it computes; kit
  mux2_1 with a 0.01 x 0.44 um sliver at 0.0002). At the limit: kit einvn_2 with a rectangle
  added on one of the three layers is flagged one printed step (0.0001) below it and passes
  one step above, on each layer.
- Every external tool call goes through `flintmux/tools.py`: a per-step timeout (`TIMEOUTS`;
  `FLINTMUX_TIMEOUT=<s>` overrides them all), output in a log, and on a hang the tool's process
  group killed and one line `<cell>: <step>: <tool> did not finish within N s (killed); see <log>`.
  The characterization's ngspice pipe has a watchdog per command. A test puts sleeping fake
  tools on PATH; another finds any subprocess call outside `tools.run`.
- LVS failures name the first mismatching device and parameter (`W 0.64 vs 0.645 (layout vs
  schematic)`), else net or pin, read from the kit deck's `.lvsdb` cross-reference. The deck
  compares W and L (rppd: w and l) exactly; `tests/test_damage.py` shows it one
  manufacturing grid step (the kit's grid, from c4m's technology) past that, both ways: for
  every cell with devices, one device of each kind its CDL holds (lv NMOS, lv PMOS, rppd; no
  cell has hv devices) one grid step wider, narrower, longer and shorter is a mismatch naming
  the device and both values, while the committed CDL matches in the same run. Those copies
  and the gate-contact damage of every row cell go through one batched comparison
  (`verify.kit.run_lvs_batch`: one deep extraction of each layout, then one kit comparison of
  all pairs against it; the decap slice's 1040.535 um NMOS one step off is caught there too). The shared case c-lvs-damage (`tests/fixtures/c-lvs-damage/`: ports
  swapped, W one step up and down, L one step up) is rejected by the project's LVS step.
- Measured figures quoted in prose (this README, the reasons in `reports/unmet.toml`) are compared
  with their source, a committed report or measurement file, by `tests/test_figures.py` (a table
  of phrase pattern -> source; each entry also shown to fail on a changed copy); a figure measured
  once and not re-measured names the commit it was measured at. `reports/liberty_in_context.md`
  is checked there against the committed Liberty (re-read at each row's pin slew and load), so a
  re-characterized library fails until `python -m bench.in_context` has been run again.
- No test is ever skipped or expected to fail: a missing kit, tool or cell is a failure that names it.

## The unmet list

`reports/unmet.toml` lists every goal figure the project claims and does not meet yet, one
`[[unmet]]` table each with exactly `figure`, `goal`, `measured`, `command`, `issue`.
`.ci/run` prints it after the test counts; `make release` refuses while it holds a row.
`flintmux/verify/unmet.py` holds a small registry of goal checks, each reading a
machine-checkable source (the max-rate table of `reports/eye.md`, `bench/peer_table.py` over
our and the kit's Liberty, `reports/ci_time.toml`, the template) and returning met, the
measured text and the numbers that measure it today. A row belongs to the goal whose pattern
its figure matches (e.g. `^flintmux_tinv_1 area x delay`), so rows written by a cell's helper
keep their wording and reasons. `tests/test_unmet.py` fails when a goal is not met and has no
row, when a row's goal is met (remove it), when a row does not quote today's numbers, when a
goal has two rows, or when no goal check measures a row (register one).
`python -m flintmux.verify.unmet --write` adds and drops rows from the checks (a row that
still quotes today's numbers is kept as written) and refuses while a row has no check.

## Packages named in the statement of work

| package | status |
|---|---|
| PDKMaster | 0.12.1 from PyPI (in `.venv`) |
| c4m-flexcell | 0.4.7 from PyPI; canvas too tall for CoreSite, see Generators |
| c4m-pdk-ihpsg13g2 | 0.1.3 from PyPI; source of design-rule values |
| klayout (Python) | 0.30.8 from PyPI, matching the system KLayout 0.30.8 |
| ngspice, Magic, netgen, OpenROAD, OpenSTA, iverilog, Verilator | system tools on this machine type (see FLOW_NOTES) |

## Cells

Every cell: hand-written CDL, generator, LEF, Verilog (specify), Liberty at
typ_1p20V_25C / slow_1p08V_125C / fast_1p32V_m40C from our own ngspice runs on the
Magic-extracted layout, and `datasheet.md`, all in `cells/<name>/`. Library-level
Liberty per corner in `lib/`. The cells of this table are row cells (CoreSite), drawn with klayout.db.

| cell | function | generator |
|---|---|---|
| flintmux_tinv_1, _4, _16 | Y = !A if TE_B=0 else Z (x16: A gated onto an unstacked output pair by enable-opened transmission gates) | generators/tinv.py (x1, 5 sites), tristate.py (x4), tinvtg.py (x16) |
| flintmux_tbuf_1, _4, _16 | Y = A if TE_B=0 else Z (x4/x16: NAND/NOR pre-drivers, unstacked output pair) | generators/tristate.py (x1), tbufnn.py (x4 one-finger pre-drivers, x16 two-finger) |
| flintmux_mux2ti_1, _2, _4 | X = S ? A1 : A0, clocked-inverter style (data gate at the rail, split select gates; one diffusion strip) | generators/mux2ti.py (compact, hand-placed) |
| flintmux_mux2tg_1, _2, _4 | X = S ? A1 : A0, transmission-gate style (TG first, two-inverter output; x2/x4 add output fingers, the x4 a two-finger first inverter) | generators/mux2tg.py (compact, hand-placed) |
| flintmux_sermux_1, _2 | half-rate 2:1 serialiser: CK=1 Y=D0 (taken at CK rise), CK=0 Y=D1 (at CK fall) | generators/mux.py (blocks) |
| flintmux_dly2_1, _dly4_1, _dly8_1 | X = A after 2 / 4 / 8 inverters (long-L inner stages; 366 / 752 / 1035 ps typ at 10 fF, extracted: reports/delay_vs_kit.md) | generators/dly.py (blocks.inv with a gate length) |
| flintmux_dlyt_1 | X = A after 3 current-starved inverters and an output inverter; analog inputs VBN / VBP set the delay (558 .. 2829 ps typ over VCTRL = 1.00 .. 0.40 VDD, extracted: its figures.toml) | generators/dlyt.py |
| flintmux_dlybias_1 | bias for flintmux_dlyt_1: analog VCTRL -> VBN, VBP (no logic; a DC test instead of the Verilog comparison) | generators/dlyt.py |

Tunable delay and bias (issue 16; reports/tunable.md). The bias cell is a row cell, placed
beside the tunable cells it biases; VBN/VBP are pins and routed nets of their own (LEF
`USE ANALOG`, never a rail). `CellSpec.bias` names a cell's bias cell, its control pin and the
control points (VCTRL = 0.40 / 0.70 / 1.00 x VDD, nominal 0.70):
`flintmux.verify.biasdc.hold` puts the bias cell (extracted, on a supply source of its own)
into the functional check, the characterization and the Liberty re-simulation, so the bias
pins sit at the DC levels the real bias cell gives at that control. The per-corner Liberty
is at the nominal point; `cells/flintmux_dlyt_1/*_vctrl_{min,max}.lib` hold the others.
`python -m flintmux.verify.biasdc --commit` measures the delay-versus-control curve and the
bias cell's DC figures into cells/<name>/figures.toml (the datasheets quote them, tests re-measure them
within `biasdc.TOL_MV` for voltages and `TOL_REL` for currents and delays; every committed value set
one printed step past either limit, above or below, is named alone, one step inside passes);
`python -m bench.tunable_report --report reports/tunable.md`. In the tx4 block the bias cell's
control is the block port `vctrl` and its outputs feed the tunable cell.

Composed cells (`generators/blocks.py`) are built from stage blocks (inverter,
clocked inverter with split EN/ENB gate, TG pair) that share rail and output
diffusion columns; their nets join on horizontal Metal2 tracks with one Via1 per
Metal1 bar, in an upper band (over the PMOS strip) and a lower band (over the
NMOS strip). Pins stay Metal1 bars of 0.26 um so the router can drop a Via1.

Pad-pitch slices (issue 17): CLASS BLOCK, 80 x 40 um (width = the kit IO pad's LEF
width), hand CDL, LEF, Verilog (supply ports), `datasheet.md` (`views/slicesheet.py`),
no Liberty (no timing arc). Kept out of the row-cell list (`library.SLICES`), so
characterization, funcsim and the tx4 block never see them. Checks: `tests/test_slices.py`
(kit DRC in a tap / slice / slice / tap column, two columns side by side; kit LVS; device-less
slices by `verify/slices.empty_lvs`, because the kit deck extracts no circuit from them;
XOR; DC figures from `python -m flintmux.verify.slicebench --commit` into
`reports/slices.toml`: the tie outputs within `slicebench.TIE_MARGIN` of VDD of their rails, the
decap and swing-reference tables equal to a fresh measurement within `DECAP_TOLERANCE`, each
value shown named one printed step past its limit, on both sides, and passing one step inside)
and `tests/test_padstack.py` (`python -m flintmux.block.padstack`:
every slice type abutting beside a kit `sg13g2_IOPadOut16mA`, DRC zero at the template
width and at a 90 um IO LEF width, column LVS against the assembled hand CDLs).

| slice | content | figures (extracted, typ / slow / fast; reports/slices.toml, reports/driver_impedance.toml) |
|---|---|---|
| flintmux_tapslice_1 | substrate + NWell ties only | - |
| flintmux_fillslice_1 | straps, spines, bias track; no devices, no ties | - |
| flintmux_tieslice_1 | TIE_HI / TIE_LO (Metal2 pins at the VDD edge), no gate on a rail | TIE_HI = VDD, TIE_LO < 0.1 uV |
| flintmux_decapslice_1 | lv NMOS + PMOS, L 1 um, VDD-VSS | 26.4 / 25.1 / 27.6 pF; 573 / 155 / 2030 nA |
| flintmux_swingrefslice_1 | VBIAS near VDD/2 (diode PMOS over diode NMOS) | 0.497 / 0.506 / 0.497 VDD; 6.6 / 12.2 / 3.8 mV per uA |
| flintmux_drvslice_1 | segmented voltage-mode driver: pre-driver DIN -> DN, eight SST legs (EN0..EN7), PAD | 50 ohm +-10 % at 5 / 8 / 3 legs (nominal-level table); reports/driver.md |

The driver slice (issue 18, `generators/drvslice.py`): each leg is a pull-up stack VDD - MPE
(ENB<k>) - MPD (DN) - PAD and a pull-down stack PAD - MND (DN) - MNE (EN<k>) - VSS, every stack
device 10 fingers, resistance set by width alone (no rppd), sized by `python -m bench.driver_sizing`
(reports/driver_sizing.md) so that all eight legs reach 50 ohm at the slow corner. `python -m
flintmux.verify.driverbench --commit` measures the impedance tables on the extracted netlist
(reports/driver_impedance.toml, quoted by the datasheet); `tests/test_driver.py` requires each
table to fall strictly with the number of legs and one code per corner within `R_TOL` of
`R_TARGET` (10 % of 50 ohm), and the committed table to equal a fresh one within `COMMITTED_TOL`
of the larger value; each limit is shown to fail one printed step (4 significant digits) past
it and to pass one step inside, above and below, on the fresh measurement. It also plants the
fault "one leg's only EN gate contact removed" on the GDS (caught by the impedance table, where
that leg's pull-down step goes missing, and by LVS). `python -m
bench.driver_eye` runs the PRBS7 eye at the pad (extracted flintmux_sermux_2 -> driver ->
kit sg13g2_IOPadAnalog + bond pad + 50 ohm) against the kit's IOPadOut16mA/30mA into the same
load (reports/driver.md). The pad stack (`block/padstack.py`) carries the driver slice too.

| flintmux_termslice_1 | split rppd line termination, 50 ohm to VDD/2, 4-bit trim per half (PD0..3 / PU_B0..3), base legs PD_EN / PU_EN_B | see below and its datasheet |

### Termination slice (issue 19)

`flintmux_termslice_1` (generator `flintmux/layout/generators/termslice.py`, numbers in the
template's `[term]` section, sized by `python -m bench.term_sizing` into `reports/term_sizing.md`):
a pull-down half (PAD to VSS through NMOS switches) and a pull-up half (PAD to VDD through PMOS
switches), each 2 x 50 ohm, each a base leg and four binary-weighted trim legs (bit i = 2^i unit
legs: 2^i parallel W 1 um rppd and 2^(i+1) switch fingers). Split, not single-ended to a mid-rail
VTT, so each switch sees the full gate drive (a switch at VDD/2 would see half of it). The rppd are
drawn as the kit's PCell layers them (PolyRes body, SalBlock, GatPoly heads with one contact row
Rppd.c from the SalBlock, pSD and EXTBlock) but by our own klayout.db code; the kit LVS extracts
each with its W, L and m and matches the hand CDL, whose stated values follow the kit's rppd formula
(tests/test_term.py). Measured on the Magic RC extraction (`extract do resistance`, `extresist all`,
`ext2spice extresist on`; the C-only extraction cross-checks the net capacitances) in ngspice over
45 conditions (cornerRES.lib res_typ / res_bcs / res_wcs x mos_tt / ss / ff / sf / fs x -40 / 25 /
125 C): `python -m flintmux.verify.termreport --commit` writes `reports/term.toml`, whose tables the
datasheet states; `tests/test_term.py` re-measures typ and the conditions that set the table's
minimum and maximum and fails on a table value (or a typ figure of the report) further than
`termreport.TOLERANCE` (stated in the datasheet) from it, or on any code that does not lower the
resistance; every row and code is shown to fail one printed step past that tolerance and to
pass one step inside, above and below. It also measures the line with both halves on at the
codes of every calibrated figure of the report (all 45 conditions; shared case
c-term-calibrated) and fails on a figure further than that tolerance from it, likewise shown at
the edge.
Calibration (phase 2, `flintmux/verify/termcal.py`): each half against an external 100 ohm to the
opposite rail on a replica slice, a comparator tripping at the external less the pad wiring both
halves share (0.42 ohm, which carries both halves' current on the line), a 4-step successive
approximation; replayed on the measured replica voltages at every condition with a +-2 mV
comparator offset, and the line measured with both halves on at the codes picked. Measured (extracted, reports/term.toml): code 7 = 49.44 ohm at
typ; 59.30 .. 41.61 ohm over the codes at typ, 36.66 .. 69.04 ohm over every condition; steps 0.84 .. 1.65 ohm, every code
lowers the resistance at every condition; abs(Z) at 4 GHz 47.61 ohm (code 7, typ; PAD 48 fF).
Uncalibrated (code 7 kept): 43.61 .. 57.64 ohm (-12.8 .. +15.3 %); calibrated: 49.23 .. 51.12 ohm
(-1.5 .. +2.2 %), codes PD 2 .. 14, PU 1 .. 13; every figure here is the line with both halves
on (the parallel of the halves measured apart reads ~0.2 ohm low: issue 33).

## Liberty (our own characterization)

`python -m flintmux.char` (or `make char`, into `build/views/`; `--commit` / `make views-liberty` into the repository) characterizes every cell from its **Magic-extracted layout netlist** with
ngspice and the kit models, one ngspice process per cell and corner, cells in
parallel. The kit's own tables come from its pre-layout schematics, so our
post-layout figures are the more honest ones and read 10-15 % slower for the
same circuit. Corners as the kit names them: typ_1p20V_25C (mos_tt),
slow_1p08V_125C (mos_ss), fast_1p32V_m40C (mos_ff); kit units and thresholds
(delay 50 %, slew 20-80 %). Internal energy (`internal_power`, pJ) of an output edge: the
supply charge over the edge's window, less the charge into the load on a rising output, less
the static current of the state before the edge (up to the input pin's 50 % crossing) and of
the state after it (from there), each from a DC operating point with the transient's own
sources, loads and pulls (serialisers: from their leakage transients, since a closed latch's
operating point can be metastable); the window is doubled until the energy no longer moves
over its last quarter (2 % + 0.1 % of C VDD^2, `ENERGY_REL`; delays and transitions keep the window in
which the output first settled). Output is byte-identical for the same source: after
a generator change, rerun `make views-liberty` and commit the `.lib` files with it
(`make check` compares them byte for byte with a fresh characterization, checks every entry
of every file against an independent simulation, below, and has OpenSTA read every file).
`make check` starts that characterization in the background at the beginning of the run (log
`build/char/regen.log`), so its ngspice processes fill the cores the other,
mostly single-process checks leave idle; the Liberty tests wait for it.

**Every entry against an independent simulation (issue 24).** The byte comparison cannot see a
fault of the characterizer or the writer: it moves both sides. `python -m flintmux.verify.libcheck
[--committed] [FILE.lib ...]` reads a one-cell Liberty file, rebuilds and extracts the cell, and
simulates it with ngspice decks of its own (it imports nothing of `flintmux.char`; the conventions
it re-implements are the ones this section states, with its own driver calibration and its own
pin capacitances), then compares what a timer reads: `cell_rise`, `cell_fall`, `rise_transition`,
`fall_transition` of every timing group (unconditional: the worst side state; `when`: its own)
and every `internal_power` table at four grid points of the table's own axes (`POINTS`: both ends
of both axes, the middle, and a slow input into a small load), each `timing_sense` against the
cell's function, every input's `capacitance`, `rise_`/`fall_capacitance` and their ranges, passive
pin energies, cell and per-state leakage, and each setup/hold table of both data edges at three
points (`CPOINTS`: the fastest slews, the middle ones, and the fastest data with the slowest
clock) by bracketing: the data edge placed at the entry + its tolerance must be captured, at the entry - its
tolerance lost. Tolerance (`libcheck.TOL`): 10 % of the simulated value (the statement of work's
"within 10 %"), with an absolute floor for values near zero (delays 1 ps, capacitances 0.1 fF,
leakage 1 pW, energies 1 % of the point's C VDD^2); setup/hold 10 % or 10 ps. `make check`
(`tests/test_libcheck.py`) runs it on every committed per-cell file in the background (report
`build/libcheck/committed.json`), shows that each fault of shared case c-lib-entries (setup/hold
data edges swapped, cell_rise and cell_fall swapped, fall_transition halved, an x16 input's
capacitance set to the bottom of its range; `tests/fixtures/c-lib-entries/`) is rejected by name
while the file it came from passes, gives the c-gate-edges verdicts (A -> Y cell_rise x1.12 and
x0.88 fail, x1.08 .. x0.92 pass), and sets one entry of each kind to the simulation +- 1.03 and
+- 0.97 times its allowed deviation (fail, pass); a setup entry is set 2.5 ps past and inside the
true limit on both ends of its bracket; the five setup entries of shared case c-setup-slow-clock
(cf1f0ac's, 55-150 ps optimistic at the slowest clock) put back into today's files are rejected
there and nowhere else. What it does not see: an entry off the checked points
(e.g. one corrupted table value at slew index 1, load index 2) is compared only with the
regenerated library, byte for byte; a swap of two tables, or a factor, that moves no checked value
by more than the tolerance (e.g. cell_rise and cell_fall of a cell whose two edges are within 10 %
of each other) passes, as it changes what a timer reads by less than that; `lib/flintmux_<corner>.lib`
is checked through its cells (each cell group must equal its checked per-cell file byte for byte).

**Input waveform (issue 15): an active driver, the kit's convention.** The kit characterized
`sg13g2_stdcell` "with 'buf_1' active driver setting for all input pins" (its
`doc/ReleaseNotes.txt`, Rev0.1.0). Ours: the switching input pin is driven by the output stage
of the kit's `sg13g2_buf_1` (its two devices, read from the kit's schematic netlist at run
time), scaled by a multiplier per device, its gate a linear ramp of S/0.6 (0-100 %). For each
pin, edge and index slew S the multipliers are calibrated (a small ngspice of its own, within
0.2 %) so that the stage's 20-80 % slew into a capacitor of the pin's rise/fall capacitance is
S: the slew STA computes for a driver loaded by that pin, which is where STA reads our table.
The pin then carries a real driver's waveform, the cell's own Miller charge acting back on
it; an ideal ramp ignores that. Against a cell behind a real kit inverter (`python -m
bench.in_context`, `reports/liberty_in_context.md`: the Liberty read at the pin slew that
inverter produces) our tables read -1.8 .. +11.6 % against simulation, the kit's own
-26.1 .. +2.8 % against its schematics; the x16 cells' worst, 11.6 %, misses its 5 % goal (a row
of reports/unmet.toml). Delays are measured from the pin's 50 %; setup/hold offsets between the
data and clock pins' 50 % points, each pin through its own driver. Static inputs, pin and
output capacitances and leakage keep ideal sources. **The driver is never smaller than the
kit's stage itself** (multiplier 1, `M_MIN` in flintmux/char/core.py): where that stage alone
would make a faster edge into the bare pin, the slow edge comes from a capacitor on its net,
(k - 1) x the pin's capacitance for the k that brings the larger multiplier to 1 (then the
multipliers are calibrated again into pin + net), as behind a kit cell with a heavy net in a
design. Until issue 29 the driver was scaled down instead (x0.02 at 1.263 ns on a serialiser's
CK): the cell's own charge then held the pin near its threshold and moved its 50 % point, so
the serialisers' setup entries at the slowest clock slew were 55-150 ps optimistic against a
kit inverter and its net (shared case c-setup-slow-clock, `tests/fixtures/c-setup-slow-clock/`;
now within the case's brackets, e.g. sermux_2 slow D1 rise -0.3078 -> -0.1913 ns against
"fails at -220, passes at -190 ps"), and delays and transitions at the slow end read long
(against cf1f0ac, combinational delays moved by a median -1.5 / -7.2 / -19.2 / -25.7 % at slew
index 1 / 2 / 3 / 4, nothing at index 0; tinv_1 typ A -> Y fall_transition at 2.51 ns, 1 fF:
0.998 -> 0.254 ns). The independent check (below) drives its pins the same way, with its own
calibration, and brackets every setup/hold table at the slowest clock slew too.
The calibrated sizes and nets are in
`build/char/<cell>/<corner>.json` (`driver`); `tests/test_liberty.py` re-simulates them (each
index slew within 1 % into pin + net, the stage at x1 wherever a net is added).
Setup/hold tables (3 x 3 data slew x clock slew) are bracketed to 2 ps, each
trial one transient with a window sized for its offset and a 20 ps step limit
(within 7.3 ps of a 5 ps-step run when measured, f57a33b); the search predicts the limit
from the measured clock-to-output pushout of each trial (its log is close to linear in the
offset), ~5 transients a point (reports/char_speed.md; the first row and column seeded from the
other latch's table of the same kind and data edge). Datasheets are generated from the
Verilog description, the hand CDL, the Liberty and the LEF: `python -m flintmux.views.datasheet`;
each links a KLayout picture of the layout (kit layer colours) that `make` renders
into `build/datasheets/` (`python -m flintmux.views.datasheet --pictures`; not committed).

Conventions follow the kit's `sg13g2_stdcell_*.lib`: `cell_footprint` is the
cell name without prefix and drive (`tinv`, `tbuf`, `mux2ti`, `mux2tg`,
`sermux`), so the resizer swaps drives within a family and never between the
two mux styles; inputs carry `capacitance` and `rise_/fall_capacitance` (with
ranges); the tri-state outputs' capacitance while disabled is measured but not
written (STA adds it to the load, and our load axis is the external load; the
kit shifts its axis by it instead); `max_capacitance` is the top of the load
axis, 0.3 pF x drive as in the kit. Each datasheet says where each limit comes from.

Regenerating after a cell change (e.g. on main after merging a redesign):

    python -m flintmux.char                  # every cell, 3 corners, into build/views
    python -m flintmux.char.compare          # build/views against the committed set
    python -m flintmux.char --commit         # write the committed .lib files, then commit

`flintmux.char.compare` matches every value by its place and reports the worst
ones; exit 1 if any value is outside its tolerance. The tolerances (a relative and an
absolute bound per class: delays and transitions, setup/hold, energies, leakage, pin
capacitances; anything else exact) are its `TOL` table, written out in its docstring
(a test holds the docstring to the table). `tests/test_char_compare.py` shows each bound
of each class failing one printed step (4th significant digit) past it and passing one
step inside, above and below the reference, and gives the verdicts of
`tests/fixtures/c-gate-edges/` (the pilot's A -> Y cell_rise scaled x0.88 .. x1.12).

## Monte Carlo (issue 16, phase 2)

`python -m flintmux.char.mc [--samples N] [--seed S] [--corner typ|slow] [--commit] [CELL ...]`
(`make mc`) runs the kit's statistical models on the Magic-extracted netlists, with the
characterization's deck and transients (flintmux.char.core): typ draws process and
mismatch together (the kit's `mos_tt_stat` parameters with its `mos_tt_mismatch` model,
composed at run time from the kit's files), slow draws mismatch around `mos_ss`. One
ngspice process per cell and corner: `setseed`, then one draw per `reset` (the kit's own
xschem loop). Point: 50 ps slew, 10 fF x drive; every input's first arc, serialisers CK -> Y
per D0/D1 slot and their per-sample difference. Mean, sigma and 3-sigma per arc go to
reports/mc.md and reports/mc.toml, which the datasheets read (regenerate them with
`python -m flintmux.views.datasheet --commit CELL ...`). Any cell of the list can be rerun
and merged, e.g. after a redesign: `make mc MC_CELLS="flintmux_sermux_1 flintmux_sermux_2" MC_JOBS=4`
(at d4f44db the full run took 78 min on one core, a serialiser's typ run 11-20 min of it).
`make check` (tests/test_mc.py) runs 20 draws of flintmux_dly2_1 at two seeds and
asserts non-zero sigmas within x2 of each other and of the committed run (`mc.STABLE_FACTOR`:
a ratio 0.01 past it is refused, 0.01 inside passes), a seed
reproduces its draws, and the nominal section (sigma 0) fails the check; each committed
run carries the digest of the netlist it simulated, and the check fails on a cell whose
layout has changed since (rerun `make mc MC_CELLS=<cell>`, then its datasheet).

## The 4:1 transmitter (issue 20)

`make block` then `make transmitter` (`python -m flintmux.block.transmitter`): the routed tx4
block, a slice column (tap, swing reference, decap, driver slice; a routing channel; the
termination slice, mirrored to face the driver) beside the kit's sg13g2_IOPadOut16mA, and the
nets between them drawn by klayout.db (ser -> DIN on Metal3, PAD across the channel, the VBIAS
spine, VDD/VSS on TopMetal1 onto every slice strap and the block's power ring). Kit DRC of the
merged GDS (pad + core), kit LVS (deep) of the core against a CDL assembled from the block's
`write_cdl` netlist and the slices' hand CDLs. The block's clock path is matched with our delay
cells (dly4 on the divider branch, the tunable dlyt on the final branch, trimmed through the
block's dlybias by the `vctrl` port). `python -m bench.tx_clock` gives the control that centres
the final serialiser at each corner; `python -m bench.tx_eye` the PRBS7 eye at the termination
on the Magic-extracted block and slices, and the energy per bit by supply (reports/tx4_transmitter.md).
tests/test_transmitter.py runs the assembly, DRC, LVS, a cut-wire LVS and one eye point per
corner in `make check`, on the block the tx4 tests route (one flow per session).

## Reports

`reports/` holds the measured comparisons (regenerated by the benches in
`bench/`): tri-state cells vs sg13g2_einvn/ebufn, muxes vs sg13g2_mux2, delay chains vs
sg13g2_dlygate4sd1/2/3 (`bench/delay_sizing.py` schematic sweep, `bench/delay_vs_kit.py`;
`bench/tunable_sizing.py` sizes the current-starved delay, `--final` the drawn one; `bench/tunable_report.py` writes reports/tunable.md), the
thesis flip-flop bench (Table 4.4 shape), the PRBS7 eye bench, the routed block,
the serialiser sizing sweep (`python -m bench.sermux_sizing`, reports/sermux_sizing.md)
and its wiring budget (`python -m bench.sermux_wiring`, reports/sermux_wiring.md: which extracted
nets' capacitance costs the rate, and the rate at every wiring capacitor scaled x0.5 / x0.4 / x0),
the serialiser topology study (`python -m bench.sermux_alt`, candidate CDLs in `bench/sermux_alt/`,
reports/sermux_sizing.md section 4: other topologies at schematic level and drawn from the stage blocks;
section 5: the hand-placed t6, `--variant tg`, generators/sermux_tg.py, a study beside the library
cell: faster and leaner but a heavier CK pin, and its D0 pin has no router access in the tx4 block yet),
the Liberty in context (`python -m bench.in_context`, reports/liberty_in_context.md: cells
behind a real kit inverter against their Liberty at the pin slew it produces, ours and the
kit's), and where the characterization time goes (reports/char_speed.md).
`make check` runs the eye bench on each serialiser at the rate its datasheet claims
(cells/<name>/eye_claim.toml), typ and slow, beside the kit-built `kitref_sermux_ebufn`,
and fails where ours is worse on bit errors, DDJ or |DCD rise/fall| (tests/test_eye.py: equal
to the kit's passes, 0.1 ps worse fails); each kit run also checks the stimulus at the pins
(`bench/eye.py` stimulus_problems: D-CK margin above PIN_MARGIN_UI, CK duty inside DUTY_BAND),
both limits shown failing one printed step past and passing one step inside.
`python -m bench.peer_table` reads our Liberty and the kit's and writes
reports/peer_table.md: area x delay of every mux and tri-state cell at its natural load
(10 fF x drive, 100 ps slew) against the best kit cell of its family, typ and slow, with
drive scaling, input capacitance per drive and the order of the drives. `python -m
bench.mux_sizing` is the schematic sizing sweep behind the mux drives. Figures not yet met
stand in reports/unmet.toml (checked by flintmux/verify/unmet.py, tests/test_unmet.py).
