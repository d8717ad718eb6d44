# aquaslope

aquaslope is a charge front-end channel for the readout ASIC of a drift-tube muon tracker, in
IHP SG13G2 at 1.2 V. It measures the charge of each hit, 4 to 40 fC or 10 to 100 fC, by TimeDIFF:
the time between two threshold crossings on the leading edge of the shaped pulse. The whole
chain is then reset, and the channel is ready for the next hit 178 ns after a 100 fC hit.

The detector (20 pF behind 50 ohm) drives a fully differential charge-sensitive preamplifier
(CSA). Its OTA has a folded-cascode first stage with a PMOS input pair, a PMOS common-source
second stage, a continuous-time CMFB, and a second compensation with a nulling resistor that is
switched in for the reset. A single-pole shaper (15 ns, gain 1.5) follows, and its output is
AC-coupled into two latching comparators whose thresholds come from an 8-bit two-level resistor
string. The channel logic in SystemVerilog, cosimulated in ngspice, forms the TimeDIFF pulse and
runs the reset phases, and a configuration register loaded through a three-pin serial interface
holds the threshold codes, the range and the phase lengths. A Python model of the channel, with
its parameters from block runs at each corner, fits the calibration curve that turns TimeDIFF
back into charge.

```
             rng      cc nul fb                 shr             clamp clr
              |        |                         |                 |
 detector --> +--------+------+           +------+------+    +----------------+
 20 pF, 50 R  |  CSA          |  csa_p/n  |   shaper     | -->| comparator 1   |--> q1 --+
 dummy    --> |  OTA, Cf 80 / |---------->|   15 ns, x1.5| -->| comparator 2   |--> q2 --+
              |  200 fF       |           |              |    +----------------+         |
              +---------------+           +--------------+         ^ thr1 thr2 ref      |
                     ^ ibias, vcm_rst, vcm_amp   ^ ibias, vcm_sh    |                    |
              +--------------------------+                   +-------------+   +----------------+
              | bias: beta multiplier,   |                   | threshold   |   | sequencer      |
              | 10 uA outputs, commons   |                   | DAC, 8 bit  |   | timediff ready |
              +--------------------------+                   +-------------+   | valid, resets  |
                                                                               +----------------+
```

## Results

The channel's datasheet, [aquaslope charge front-end channel](doc/datasheet.rst), gives its pins, the configuration register, its
characteristics over the corners, the calibration curves and its main plots. The figures below
come from `.ci/run` on a clean clone of commit eba0c98, whose `signoff run
signoff/aquaslope.toml` ends in SIGNOFF PASS: every locked row is met and every planted fault
is caught. The two stretch rows are missed and printed, and `signoff/pending` lists what is still
open beyond the locked rows. In the channel benches the preamplifier OTA is simulated as
extracted from its drawn layout (wiring capacitance included), and every other block from its
schematic with junction areas and estimated wire loads; the sign-off report labels such mixed
runs "on the schematic". The `model` rows come from the channel model, whose parameters come
from block runs at each corner with the OTA extracted. The limits are the specification's.

| Row (bench) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Hits counted, 4 fC and 40 fC, low range (`hit`) | 2 | 2 | 2 | 2 |
| TimeDIFF at 4 fC / 40 fC, ns (`hit`) | | 6.83 / 0.82 | 6.86 / 0.87 | 6.67 / 0.78 |
| Hits under mismatch, 10 samples at tt (`hit`) | 2 | 2 in every sample | | |
| Least TimeDIFF drop, low range, ns (`tdlow`) | at least 0.001 | 0.258 | 0.282 | 0.242 |
| Least TimeDIFF drop, high range, ns (`tdhigh`) | at least 0.001 | 0.173 | 0.181 | 0.158 |
| Recovered-charge error after calibration, low / high range, % (`model`) | at most 8 | 0.89 / 0.95 | 0.87 / 0.92 | 0.91 / 1.06 |
| Model TimeDIFF against transistors, 20 fC, high range, % (`model`) | at most 5 | 0.26 | | |
| ENC, low range, fC (`enc`, .noise estimate) | at most 0.5 (stretch 0.3) | 0.282 | 0.263 | 0.322 |
| Ready after 100 fC, ns (`ready`) | at most 200 (stretch 120) | 178.1 | 178.1 | 178.1 |
| Baseline 200 ns after 100 fC, mV (`ready`) | at most 2 | 0.017 | 1.20 | 0.005 |
| CSA phase margin amplifying, deg (`loop`) | at least 55 | 75.9 | 73.1 | 77.4 |
| CSA phase margin in reset, deg (`loop`) | at least 45 | 58.1 | 64.5 | 52.5 |
| CSA CMFB margin amplifying / reset, deg (`loop`) | 55 / 45 | 65.7 / 112.2 | 68.3 / 119.0 | 59.9 / 107.6 |
| Shaper margin shaping / reset / CMFB, deg (`shloop`) | 55 / 45 / 55 | 85.5 / 62.0 / 76.1 | 86.3 / 62.2 / 75.8 | 83.7 / 62.0 / 75.6 |
| Reference current after ramp over its operating point (`startup`) | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 |
| Threshold DNL, 3 sigma of 30 samples at tt, LSB (`dnl`) | at most 0.5 | 0.090 | | |
| Total power, mW (`power`) | at most 7 | 5.35 | | |
| Logic bench failures / unknown outputs (`logic`, RTL) | 0 / 0 | 0 / 0 | | |
| Logic routing violations (`flow`) | 0 | 0 | | |
| Logic worst setup / hold slack, slow and fast corners, 5% derate, ns (`flow`) | at least 0 / 0 | 0.649 / 0.114 | | |

The planted faults are each caught by their row: `fb_driver_polarity` (feedback switches
driven with the wrong polarity) by `function_typical`, `thr2_decoder_bit` (one net of the THR2
segment decoder) by `calibration_low` through the model, `config_release_short` (the release
count's reset value one short) by `logic_bench`, and, in the OTA's own configuration,
`pair_finger_wrong_side` by its LVS.

The stretch rows (ENC 0.3 fC at ff_hot, ready 120 ns) are missed and printed. Design figures
from the same run, which no locked row judges:

| Figure (bench) | Design target | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| OTA DC gain, dB (`loop`, `a0_db`) | at least 76 | 87.4 | 86.8 | 86.8 |
| OTA gain at the ends of a 0.3 V swing, dB (`loop`) | at least 76 | 82.0 | 78.3 | 83.1 |
| Charge kept at DC, low / high range, % (`loop`) | 95 / 97 | 97.9 / 99.1 | 97.9 / 99.2 | 97.5 / 99.0 |
| Low-range amplifying crossover, MHz (`loop`) | at least 12 | 15.9 | 15.2 | 14.7 |
| THR1 over the noise at the comparator input, sigmas (`enc`) | at least 5 | 5.66 | 5.72 | 5.12 |
| Largest shaper move after a clamp release, mV (`hit`) | at most 3 | 0.34 | 0.30 | 0.37 |

Over the 10 mismatch samples of `hit` at tt the release move is 0.24 to 1.25 mV. Rows that are
not met, and parts not built yet, are listed with their reasons in `signoff/pending`. Runs made
outside CI (each block's bench at the crossing corners, a 30-sample `hit` run, `dnl` at ss_cold)
are recorded in Crossing-corner runs.

### Tube signals and test pulses

The configuration register holds a dead time after each measurement (reset value 0) and a test-pulse
enable, and the valid window resets to 4 cycles, which passes every TimeDIFF up to 20 ns and none
from 30 ns, against 11.8 ns at the slowest crossing. A 100 fF injection capacitor on each CSA input
(`spice/testpulse.spice`) is driven from `vcal` while the sequencer's `strobe` is high; the
sequencer raises `strobe` only while the channel is armed with no hit in flight and lowers it in
the next reset's feedback phase. At tt a 10 fC test pulse gives a TimeDIFF within 0.57% of a 10 fC
detector hit (`tpcompare`, schematic blocks with the OTA extracted, `signoff sim` on commit
82ae99c), which the `testpulse_agreement` row holds to 2%. Under the tube setting (800 ns dead time, 4-cycle window) 3 us of a tube's ion tail after a hit at
the top of either range gives no false valid hit at any corner (`tail`, `tail_high`). A detector of 15 or 25 pF against the
20 pF dummy still leaves a release step of 7 to 8 mV at tt, over the 3 mV budget; that, the
test-pulse calibration fit and the first hit after power-up are open and listed in
`signoff/pending`.

### Threshold codes

The channel benches use codes 134 (THR1, 33.5 mV at 1.2 V) and 176 (THR2, 44 mV); the thresholds
scale with VDD. THR1 at the comparator input, less a 3-sigma comparator offset (4.5 mV) and the
release-move budget (3 mV), must stand at least five rms noise sigmas clear at every corner,
which asks for code 132 or more at ff_hot. The 4 fC step must settle at least 1.3 times above
THR2 plus the 3-sigma offset, which allows code 182 or less at tt and ff_hot. The reasoning and
the figures are in Channel architecture, second revision (Thresholds).

### Drawn preamplifier OTA

![OTA core layout](doc/plots/ota_layout.png)

The OTA core is drawn by `layout/ota.py` (204.6 by 234.2 um) and signed off on its own by
`signoff run signoff/ota.toml`, which ends in SIGNOFF PASS: the kit's KLayout DRC deck finds no
error, Magic's extraction
matches the schematic in netgen, and the reset loop of the OTA alone (`otaloop`) keeps these
margins on the extraction:

| Row (bench) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| OTA phase margin in reset, extracted, deg (`otaloop`) | at least 45 | 59.4 | 55.1 | 51.9 |

These come from `signoff run signoff/ota.toml` on commit b0c579c. The floorplan, the wiring
and the coupling onto the inputs are described in Drawn preamplifier OTA.

## Getting started

The project needs ngspice 45 with d_cosim, Icarus Verilog 13, the IHP SG13G2 kit under
`$PDK_ROOT`, KLayout's Python module for the kit's PCells, and the sign-off command `signoff`.
Only a `signoff run` whose last line reads SIGNOFF PASS is signed off; a run that fails only
rows listed in `signoff/pending` ends in SIGNOFF OPEN. The flow bench also needs
OpenROAD-flow-scripts under `$FLOW_HOME` with its ihp-sg13g2 platform. Pinned Python packages
are in `requirements.txt` (matplotlib only for the datasheet plots).

Two commands do the whole set-up and work. The first installs what is missing, builds the
sequencer and the OTA layout, and runs two hits (4 fC, then 40 fC) through the channel at tt,
printing each TimeDIFF (the simulation takes about 2 minutes):

    make hit

The second runs the tests and every configuration in `signoff/` whole, which is what CI runs
(`.ci/run` calls it with an empty HOME):

    make check

`make crossings` runs each block's shortest bench at the crossing corners, and `make headroom`
prints the OTA's device headroom on its schematic at the sign-off corners. `make sizing` prints
each block's device sizes from the gm/ID tables, which `make gmid` builds from ngspice sweeps of
the kit's devices. `make layout` draws the OTA core into `build/gds/ota.gds`, and `make
layout-picture` renews its picture in `doc/`. `make flow` takes the channel logic through the
kit's stock OpenROAD flow (OpenROAD-flow-scripts under `$FLOW_HOME`) into `build/flow` in about two
minutes, and prints its routing violations and its worst setup and hold slack over the slow and
fast corners. `make plots RUN=folder` remakes the datasheet's plots in `doc/plots` from a whole
sign-off run's folder (by default `build/signoff/aquaslope`).

## Layout of the repository

| Path | Content |
|---|---|
| `spice/` | one subcircuit a block: `ota`, `ota_shaper`, `csa`, `testpulse`, `shaper`, `comparator`, `dac`, `bias`, `channel` |
| `rtl/` | the channel logic: configuration register, sequencer, their top and its d_cosim wrapper; `files.f` lists them |
| `tb/` | the channel logic's self-checking Icarus testbench |
| `benches/` | ngspice decks, one a bench, the model's block decks, the shared channel, sequencer and serial-load fragments, and the bench lists of the sign-off and crossing configurations |
| `aquaslope/` | gm/ID tables, sizing, measurement code run after the benches, the channel model and its calibration, the configuration word encoder, logic bench and flow runners |
| `flow/` | the OpenROAD flow's configuration, timing constraints and timing script for the channel logic |
| `layout/` | the OTA core's gdstk layout script and its picture script |
| `signoff/` | the sign-off configurations of the channel and of the drawn OTA, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code, their inputs, and the planted faults |
| `doc/` | the datasheet and its plots (made by `doc/plots.py`), channel architecture, configuration register, channel model, design review findings, design failures, crossing runs, the drawn OTA |
