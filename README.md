# nextquadmixer

nextquadmixer is a mixer-first quadrature receiver front end for a sub-GHz radio chip. It takes a
single-ended RF input from 0.7 to 0.96 GHz and delivers differential I and Q baseband voltages.
It is built in SKY130 with 1.8 V devices and works from 1.62 to 1.98 V and from -40 to 85 C.

Four NMOS switches, each driven by one 25 % phase of the LO, sample the RF node onto four
baseband capacitors, and two fully differential TIAs turn the baseband currents into the I and Q
outputs. The four phases come from a 2xLO clock through a static divide-by-2 and a phase
generator. An analog duty-cycle loop averages each switch-gate waveform and holds its pulse width
at 25 % against a quarter-supply tap, so that the phases neither overlap nor leave gaps over
process, supply and temperature.

```
            rfin (50 ohm source, 1 pF pad)
              |
           [rfin] DC block              bb0 --+--[tia i]-- bbip, bbin
              |                         bb2 --+
        rf ---+--[swquad]-- bb0..bb3 ---bb1 --+--[tia q]-- bbqp, bbqn
                  ^ lo0..lo3            bb3 --+
   lo2x -> [clkbuf] -> ck,ckb -> [div2] -> i,ib,q,qb -> [phasegen] -> lo0..lo3
                                                  ^ vc0..vc3      |
                                               [dcc] <---- slicer and RC average of lo0..lo3
   en -> every block            [bias] -> currents, vcm
   lo_core = clkbuf + div2 + phasegen + swquad
```

## Results

The rows below are from the sign-off run of both configurations (`make test`, run by `bash .ci/run`
on a clean clone) at commit 4c1d35d, unless a row says otherwise. Every row whose bench holds lo_core
runs on its extraction (layout/lo_core.py, Magic, with the parallel fingers merged by
layout/merge_fingers.py), with dcc, bias, rfin and the TIAs as schematics, at the five corners tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C), ff_hot (ff, 1.98 V, 85 C), ss_cold_1v98 (ss, 1.98 V,
-40 C) and ff_hot_1v62 (ff, 1.62 V, 85 C). The TIA rows run on the schematic. The real-number model
is not built yet. The full table per corner is in doc/results.rst, the design runs that no row
judges are in doc/recorded_runs.rst, and the CPU time of every bench is in doc/cpu_time.rst.

| Row (limit) | Least | Greatest | Netlist | Status |
|---|---|---|---|---|
| Gain at 0.9 GHz, tt (20 to 27 dB) | 23.68 (tt) | 23.69 (tt) | lo_core extracted | met |
| Gain at 0.9 GHz, five corners (20 to 27 dB) | 21.43 (ff_hot_1v62) | 25.38 (ss_cold_1v98) | lo_core extracted | met |
| Gain at 0.7 and 0.96 GHz (20 to 27 dB) | 21.38 (ff_hot_1v62 0.96 GHz) | 25.55 (ss_cold_1v98 0.7 GHz) | lo_core extracted | met |
| S11 at 0.7 and 0.96 GHz (-8 dB or better) | -12.66 (ss_cold 0.7 GHz) | -9.81 (ff_hot 0.7 GHz) | lo_core extracted | met |
| Supply power, tt, 0.96 GHz (18 mW) | 12.23 (tt 0.96 GHz) | 12.23 (tt 0.96 GHz) | lo_core extracted | met |
| High time of each phase (24 to 26 %) | 24.75 (ss_cold_1v98 0.96 GHz) | 25.86 (ss_cold 0.96 GHz) | lo_core extracted | met |
| High time, lo_core configuration (24 to 26 %) | 24.75 (ss_cold_1v98 0.96 GHz) | 25.86 (ss_cold 0.96 GHz) | lo_core extracted | met, open (tool) |
| Start-up from en (300 ns) | 34.89 (ff_hot 0.7 GHz) | 233.0 (ss_cold 0.96 GHz) | lo_core extracted | met |
| Output offset, worst of 20 (50 mV) | 0.46 (tt sample 1) | 31.53 (tt sample 3) | lo_core extracted | met |
| TIA phase margin (55 deg) | 68.67 (ff_hot) | 72.70 (ss_cold) | schematic | met |
| TIA CMFB phase margin (55 deg) | 66.97 (ff_hot) | 69.76 (ss_cold) | schematic | met |
| Reference current after a 10 us ramp (1 uA) | 12.57 (ss_cold) | 28.84 (ff_hot) | schematic | met |
| Out-of-band IIP3, stretch (+5 dBm) | 6.15 (tt) | 6.15 (tt) | lo_core extracted | stretch, met |
| IRR, model, worst of 20 (30 dB) | | | | not built (model) |
| Gain, model against transistors (1 dB) | | | | not built (model) |
| Own: TIA recovery from VDD (200 ns) | 63.76 (ff_hot) | 91.69 (tt) | schematic | met |
| Own: high time, 20 sets at tt and ss_cold (24 to 26 %) | 24.25 (tt sample 12) | 26.72 (ss_cold sample 20) | lo_core extracted | missed at ss_cold, 6 of 80 (pending) |
| Own: I/Q centre error, 20 sets (2 deg) | -2.07 (ss_cold sample 20) | 1.29 (ss_cold sample 13) | lo_core extracted | missed at ss_cold, 1 of 20 (pending) |
| Own: TIA I/Q ratio, 20 sets (0.1 dB) | -0.047 (tt sample 17) | 0.024 (tt sample 5) | schematic | met |
| Own: TIA I/Q phase, 20 sets (0.5 deg) | -0.38 (ss_cold sample 11) | 0.39 (ss_cold sample 14) | schematic | met |
| Own, stretch: IRR transistor estimate, 20 sets (30 dB) | 32.22 (ss_cold sample 20) | 54.31 (tt sample 8) | lo_core extracted | stretch, met |

At tt every mismatch row is met. The design's own targets (gain within 21 to 26 dB, high time
within 24.5 to 25.5 %, start-up under 200 ns, S11 at -9 dB or better and phase margins of
60 degrees or more) are met at every corner and LO end but one: at ss_cold and 0.96 GHz the drawn
core reaches 25.86 % and settles in 233 ns. The high-time row holds there with only 0.14 % to
spare, which is a finding in itself (doc/design_notes.rst). At ss_cold 7 of the 20 mismatch sets
do not settle within the 300 ns of the start-up limit, and their lo2 makes up every high time
outside the row. The supply power is judged at tt only. The whole `make test` took 987 s of
wall time on 8 cores in that run; a whole-chain run costs 150 CPU seconds on average, a phase run
on the drawn core 71 and a mismatch set 26 (doc/cpu_time.rst).

Everything that is not met or not built is listed, with its reason, in signoff/pending, which
`make test` prints.

The drawn core, lo_core (layout/lo_core.py, `make gds`), measures 162.0 x 101.2 um (16,388 um2)
at f584e4f and is mirrored about the divider, with the four phase paths drawn as one cell and
the clock buffer and divider in two rows between the path halves. The layout notes
(doc/layout.rst) give the extracted wire loads against the design loads. The whole IP, not
drawn, is estimated at about 0.12 mm2, most of it MIM capacitance.

## Set-up

The project needs ngspice, Magic, Netgen, KLayout, Icarus Verilog (for the model), the SKY130
PDK under `PDK_ROOT`, Python 3 with NumPy, pytest, gdstk and matplotlib (requirements.txt), and
`signoff`, the project's sign-off command. Four commands matter:

    make run     # the whole chain at tt, LO 0.9 GHz: gain, S11, power, I/Q phase and IRR
    make gds     # the drawn core, build/gds/lo_core.gds, and its LVS netlists in build/lvs
    make extract # its extraction, build/extracted/lo_core_merged.spice, which the rows simulate
    make test    # tables, extraction, pytest, then signoff run on every configuration in signoff/

`make test` is the test command that CI runs (`bash .ci/run` installs what it needs first). The
last line of each `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending, which `make test` prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block; nqm_rx.spice and lo_core.spice are the parents |
| layout/ | lo_core.py, the gdstk script that draws lo_core, and merge_fingers.py, which merges its extraction's parallel fingers |
| benches/ | ngspice decks, one a bench |
| measurement/ | the measurement package that the benches' post scripts call |
| model/ | the real-number model (nqm_rx.sv), its ideal testbench, parameters from block simulations (params.py), runner (run.py) and long records (records.py); doc/model.rst describes it |
| sizing/ | scripts that build the gm/ID and delay tables (`make tables`, into build/tables) |
| signoff/ | the two sign-off configurations (nextquadmixer, lo_core), the locked limits and the pending list |
| tests/ | pytest tests of the measurement package, their cases in tests/cases/, and the planted layout fault in tests/faults/ |
| doc/ | datasheet, results, CPU time, layout notes, design notes and the design review |
