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
on a clean clone) at commit b2e8d33. Every row whose bench holds lo_core runs on its extraction
(layout/lo_core.py, Magic, with the parallel fingers merged by layout/merge_fingers.py), with
dcc, bias, rfin and the TIAs as schematics, at the five corners tt (1.8 V, 27 C), ss_cold (ss,
1.62 V, -40 C), ss_hot (ss, 1.62 V, 85 C), ff_cold (ff, 1.98 V, -40 C) and ff_hot (ff, 1.98 V,
85 C). The crossed supply pairs are rows of the project's own. The TIA rows run on the
schematic, and the IRR and model rows come from the real-number model (doc/model.rst). The
full table per corner is in doc/results.rst, the datasheet is doc/datasheet.rst, the design
runs that no row judges are in doc/recorded_runs.rst, and the CPU time of every bench is in
doc/cpu_time.rst.

| Row (limit) | Least | Greatest | Netlist | Status |
|---|---|---|---|---|
| Gain at LO 0.9 GHz, tt (20 to 27 dB) | 23.24 (tt) | 23.26 (tt) | lo_core extracted | met |
| Gain at LO 0.9 GHz (20 to 27 dB) | 21.2 (ss_hot) | 23.45 (ff_cold) | lo_core extracted | met |
| Gain, LO 0.7 and 0.96 GHz (20 to 27 dB) | 20.27 (ss_hot 0.96 GHz) | 23.63 (ss_cold 0.7 GHz) | lo_core extracted | met |
| S11, LO 0.7 and 0.96 GHz (at most -8 dB) | -11.72 (tt 0.7 GHz) | -6.255 (ss_hot 0.96 GHz) | lo_core extracted | missed (pending) |
| Supply power, LO 0.96 GHz (at most 18 mW) | 12.23 (tt 0.96 GHz) | 12.23 (tt 0.96 GHz) | lo_core extracted | met |
| High time of each phase (24 to 26 %) | 19.69 (ss_hot 0.96 GHz) | 25.76 (ss_cold 0.96 GHz) | lo_core extracted | missed (pending) |
| Start-up from en (at most 300 ns) | 25.91 (ff_cold 0.7 GHz) | 323.6 (ss_hot 0.7 GHz) | lo_core extracted | missed (pending) |
| Output offset, worst of 20 (at most 50 mV) | 0.06438 (tt sample 4) | 24.89 (tt sample 12) | lo_core extracted | met |
| TIA loop phase margin (at least 55 deg) | 67.36 (ff_cold) | 75.7 (ss_hot) | schematic | met |
| TIA CMFB phase margin (at least 55 deg) | 66.07 (ff_cold) | 69.99 (ss_hot) | schematic | met |
| Reference current after ramp (at least 1 uA) | 12.57 (ss_cold) | 28.84 (ff_hot) | schematic | met |
| IRR at 0.9 GHz, model, worst of 20 (at least 30 dB) | 30.58 (ss_cold sample 9) | 67.62 (ss_cold sample 5) | model | met |
| Model gain against transistors (at most 1 dB) | 0.04797 (tt) | 0.1203 (ss_hot) | model against transistors | met |
| Out-of-band IIP3 (stretch) (at least 5 dBm) | 7.155 (tt) | 7.155 (tt) | lo_core extracted | stretch, met |
| DSB noise figure, estimate (stretch) (at most 8 dB) | 12.56 (tt) | 12.56 (tt) | estimate, model and TIA .noise | stretch, missed |
| Model gain, ideal phases (own row) (20 to 27 dB) | 22.85 (ss_hot) | 23.95 (ss_cold) | model | met |
| Gain at 0.9 GHz, ss, 1.98 V, -40 C (own row) (20 to 27 dB) | 24.71 (ss_cold vdd=1.98) | 24.75 (ss_cold vdd=1.98) | lo_core extracted | met |
| Gain at 0.9 GHz, ff, 1.62 V, 85 C (own row) (20 to 27 dB) | 21.18 (ff_hot vdd=1.62) | 21.21 (ff_hot vdd=1.62) | lo_core extracted | met |
| S11 at 0.9 GHz, ss, 1.98 V, -40 C (own row) (at most -8 dB) | -12.08 (ss_cold vdd=1.98) | -12.08 (ss_cold vdd=1.98) | lo_core extracted | met |
| S11 at 0.9 GHz, ff, 1.62 V, 85 C (own row) (at most -8 dB) | -9.589 (ff_hot vdd=1.62) | -9.589 (ff_hot vdd=1.62) | lo_core extracted | met |
| High time at 0.96 GHz, ss, 1.98 V, -40 C (own row) (24 to 26 %) | 24.91 (ss_cold 0.96 GHz vdd=1.98) | 25.08 (ss_cold 0.96 GHz vdd=1.98) | lo_core extracted | met |
| High time at 0.96 GHz, ff, 1.62 V, 85 C (own row) (24 to 26 %) | 25.19 (ff_hot 0.96 GHz vdd=1.62) | 25.31 (ff_hot 0.96 GHz vdd=1.62) | lo_core extracted | met |
| Duty-loop OTA gain at the settled vc (own row) (at least 40 dB) | 3.277 (ss_hot vc=1.105) | 24.9 (ss_cold vc=1.105) | schematic | missed (pending) |
| TIA recovery from VDD (own row) (at most 200 ns) | 63.81 (ff_hot) | 96.73 (tt) | schematic | met |
| High time, 20 mismatch sets (own row) (24 to 26 %) | 24.36 (tt sample 14) | 26.56 (ss_cold sample 9) | lo_core extracted | missed (pending) |
| I/Q centre error, 20 sets (own row) (-2 to 2 deg) | -3.109 (ss_cold sample 4) | 2.744 (ss_cold sample 1) | lo_core extracted | missed (pending) |
| TIA I/Q ratio, 20 sets (own row) (-0.1 to 0.1 dB) | -0.04507 (tt sample 17) | 0.02435 (tt sample 5) | schematic (tia_pair) | met |
| TIA I/Q phase, 20 sets (own row) (-0.5 to 0.5 deg) | -0.3907 (ss_cold sample 11) | 0.3979 (ss_cold sample 14) | schematic (tia_pair) | met |
| High time of each phase, drawn core (24 to 26 %) | 19.69 (ss_hot 0.96 GHz) | 25.76 (ss_cold 0.96 GHz) | lo_core extracted | missed (pending) |

The design does not meet its specification yet. Slow and hot at 1.62 V the duty loop runs out
of widening range (19.69 % at ss_hot and 0.96 GHz, every vc near the bottom rail), so the high
time and start-up rows miss there, and the switches and floor reach about 70 ohm, so S11 misses
as well (-6.26 dB). At ss_cold some mismatch sets settle late or not at all within 300 ns, which
leaves 4 of 160 high times and 5 of 20 I/Q centre errors outside their rows, and the IRR holds
with only 0.58 dB to spare (30.58 dB). The gain at ss_hot and 0.96 GHz is 20.27 dB, 0.27 dB
inside the row. The dcc OTA gives under 40 dB at the settled vc everywhere. The design review
(doc/design_review.rst, E1 to E8) and the design notes give the cause of each, and
signoff/pending, which `make test` prints, lists every open item with its figure.

The drawn core, lo_core (layout/lo_core.py, `make gds`), measures 162.0 x 101.2 um (16,388 um2)
and is mirrored about the divider, with the four phase paths drawn as one cell and the clock
buffer and divider in two rows between the path halves. The layout notes (doc/layout.rst) give
the extracted wire loads against the design loads. The whole IP, not drawn, is estimated at
about 0.11 mm2 before the routing between blocks, most of it MIM capacitance (datasheet, Area).

## Set-up

The project needs ngspice, Magic, Netgen and KLayout, the SKY130 PDK under `PDK_ROOT`, Python 3
with NumPy, pytest, gdstk and matplotlib (requirements.txt), Icarus Verilog for the model, and
`signoff`, the project's sign-off command. The first command on a fresh clone is `make run`. It
installs the Python packages into a venv of the project's own (build/venv), draws and extracts
lo_core, and runs the whole chain at tt with the LO at 0.9 GHz and a tone 5 MHz above it. On a
clean clone of cf217a1 with an empty HOME it took about 6 minutes and printed, among the bench's
lines,

    rx_mid tt vdd=1.8: cpu_s=364.55, gain_db=23.675..23.689, s11_db=-11.125, rin_ohm=36.536,
    power_mw=11.912, iq_phase_err_deg=0.0094607, iq_gain_err_db=0.013982, iq_irr_db=61.84

with gain_db for I and Q in dB, S11 in dB, the input resistance, the supply power in mW and the
I/Q errors, then a line for each row that this bench holds. The other commands are:

    make gds     # the drawn core, build/gds/lo_core.gds, and its LVS netlists in build/lvs
    make extract # its extraction, build/extracted/lo_core_merged.spice, which the rows simulate
    make test    # tables, extraction, pytest, then signoff run on every configuration in signoff/
    make plots   # the datasheet's plots from the last sign-off run, into doc/plots (COMMIT= names it)

`make test` is the test command that CI runs (`bash .ci/run` installs what it needs first). The
last line of each `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending, which `make test` prints.

Note that the crossed supply rows (ss_cold at 1.98 V, ff_hot at 1.62 V) sit on the phase and
rx_mid benches, so `signoff sim ... --corner C` runs those benches at three supplies unless
`--at vdd=` names one.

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
