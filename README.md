# aquaslope

aquaslope is a charge front-end channel for the readout ASIC of a drift-tube muon tracker, in
IHP SG13G2 at 1.2 V. It measures the charge of each hit, 4 to 40 fC or 10 to 100 fC, by TimeDIFF:
the time between two threshold crossings on the leading edge of the shaped pulse. The whole
chain is then reset, so the channel is ready for the next hit about 120 ns later.

The detector (20 pF behind 50 ohm) drives a fully differential charge-sensitive preamplifier.
Its two-stage Miller OTA has a continuous-time CMFB and extra compensation with nulling
resistors that is switched in for the reset. A single-pole shaper (15 ns, gain 1.5) follows, and
its output is AC-coupled into two latching comparators whose thresholds come from an 8-bit
two-level resistor string. A SystemVerilog sequencer, cosimulated in ngspice, forms the TimeDIFF
pulse and runs the reset phases.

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
              | bias: constant-gm, 10 uA |                   | threshold   |   | sequencer      |
              | outputs, common modes    |                   | DAC, 8 bit  |   | timediff ready |
              +--------------------------+                   +-------------+   | valid, resets  |
                                                                               +----------------+
```

## Results

Every figure below comes from a schematic simulation of the blocks as transistors with junction
areas and estimated wire loads, on the bench named in the row. The limits are the
specification's.

| Row (bench) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Hits counted, 4 fC and 40 fC, low range (`hit`) | 2 | 2 | 2 | 2 |
| TimeDIFF at 4 fC / 40 fC, ns (`hit`) | | 10.0 / 1.32 | 10.4 / 1.49 | 12.5 / 1.22 |
| Hits under mismatch, 10 samples (`hit`) | 2 | 9 of 10 samples count 2 | | |
| Least TimeDIFF drop, low range, ns (`tdlow`) | at least 0.001 | 0.423 | 0.484 | 0.405 |
| Least TimeDIFF drop, high range, ns (`tdhigh`) | at least 0.001 | 0.251 | 0.291 | 0.231 |
| ENC, low range, fC (`enc`, .noise estimate) | at most 0.5 | 0.341 | 0.316 | 0.401 |
| Ready after 100 fC, ns (`ready`) | at most 200 | 123.2 | 123.2 | 123.2 |
| Baseline 200 ns after 100 fC, mV (`ready`) | at most 2 | 0.28 | 1.37 | 0.02 |
| CSA phase margin amplifying, deg (`loop`) | at least 55 | 110 | 109 | no figure |
| CSA phase margin in reset, deg (`loop`) | at least 45 | 48 | 49 | no figure |
| CSA CMFB margin amplifying / reset, deg (`loop`) | 55 / 45 | 64 / 65 | 64 / 64 | no figure |
| OTA DC gain, dB (`loop`, design target 66) | | 57.4 | 56.5 | 55.1 |
| Shaper margin shaping / reset / CMFB, deg (`shloop`) | 55 / 45 / 55 | 85 / 62 / 76 | 86 / 64 / 75 | 85 / 62 / 76 |
| Reference current after ramp over its operating point (`startup`) | 0.95 to 1.05 | 0.993 | 1.014 | no figure (14.4 uA, +44%) |
| Threshold DNL, 3 sigma of 30 samples, LSB (`dnl`) | at most 0.5 | 0.088 | | |
| Total power, mW (`power`) | at most 7 | 5.80 | | |
| Sequencer bench failures / unknown outputs (`logic`, RTL) | 0 / 0 | 0 / 0 | | |

The figures come from the `signoff run` that `.ci/run` made on a clean clone of commit afae08d
(schematic, no model or extracted figure yet). The thresholds
are codes 64 (16 mV) and 96 (24 mV) at 1.2 V. The stretch rows (ENC 0.3 fC, ready 120 ns) are
missed, as the table shows.

Rows that are not met, and parts not built yet, are listed with their reasons in
`signoff/pending`.

The preamplifier OTA core is drawn (204.6 by 234.2 um) and signed off on its own by
`signoff run signoff/ota.toml`. The kit's DRC deck finds no error, Magic's extraction matches the
schematic, and the reset loop of the OTA alone (`otaloop`) keeps these margins on the extraction:

| Row (bench) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| OTA phase margin in reset, extracted, deg (`otaloop`) | at least 45 | 59.4 | 55.1 | 51.9 |
| Same on the schematic, deg | | 60.6 | 58.8 | 52.9 |

The extracted row comes from that run on commit 2d12a4c, the schematic row from `signoff sim
signoff/ota.toml otaloop --schematic` at each corner. The floorplan, the wiring and the coupling
onto the inputs are described in Drawn preamplifier OTA. The channel benches still simulate the
OTA's schematic.

## Getting started

The project needs ngspice 45 with d_cosim, Icarus Verilog 13, the IHP SG13G2 kit under
`$PDK_ROOT`, and the sign-off command `signoff`. Only a `signoff run` whose last line reads
SIGNOFF PASS is signed off. Pinned Python packages are in `requirements.txt`.

Two commands do the whole set-up and work. The first installs what is missing, builds the
sequencer and runs two hits (4 fC, then 40 fC) through the channel at tt, printing each
TimeDIFF:

    make hit

The second runs the tests and every configuration in `signoff/` whole, which is what CI runs
(`.ci/run` calls it with an empty HOME):

    make check

`make sizing` prints each block's device sizes from the gm/ID tables, which `make gmid` builds
from ngspice sweeps of the kit's devices. `make layout` draws the OTA core into
`build/gds/ota.gds`, and `make layout-picture` renews its picture in `doc/`.

## Layout of the repository

| Path | Content |
|---|---|
| `spice/` | one subcircuit a block: `ota`, `ota_shaper`, `csa`, `shaper`, `comparator`, `dac`, `bias`, `channel` |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `tb/` | the sequencer's self-checking Icarus testbench |
| `benches/` | ngspice decks, one a bench, and the shared channel and sequencer fragments |
| `aquaslope/` | gm/ID tables, sizing, measurement code run after the benches, logic bench runner |
| `layout/` | the OTA core's gdstk layout script and its picture script |
| `signoff/` | the sign-off configurations of the channel and of the drawn OTA, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code, their inputs, and the planted faults |
| `doc/` | design review findings, design failures, the drawn OTA and its picture |
