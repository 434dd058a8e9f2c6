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

RESULTS

## Set-up

The project needs ngspice, the SKY130 PDK under `PDK_ROOT`, Python 3 with NumPy and pytest, and
`signoff`, the project's sign-off command. Two commands matter:

    make run     # the whole chain at tt, LO 0.9 GHz: gain, S11, power, I/Q phase and IRR
    make test    # tables, pytest, then signoff run on every configuration in signoff/

`make test` is the test command that CI runs (`bash .ci/run` installs what it needs first). The
last line of each `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending, which `make test` prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block; nqm_rx.spice and lo_core.spice are the parents |
| benches/ | ngspice decks, one a bench |
| measurement/ | the measurement package that the benches' post scripts call |
| sizing/ | scripts that build the gm/ID and delay tables (`make tables`, into build/tables) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests of the measurement package, their cases in tests/cases/ |
| doc/ | datasheet, design notes and the design review |
