* whole-chain stimulus: supply, enable, 2xLO, RF tones and baseband loads
* the deck sets flo and, for each of three tones, its EMF amplitude vrfK and frequency frfK

vdd vdd 0 {vdd}

* en rises at 5 ns with the 2xLO already running, from a CMOS driver
ven ensrc 0 pulse(0 {vdd} 5n 100p 100p 1 2)
ren ensrc en 100

* 2xLO from 50 ohm, a square of lo_amp (0 to 1 V, 40 ps edges by default) or with lo_sine=1 a
* sine of lo_amp peak to peak. The source that is not selected has zero amplitude. The
* deck sets lo_duty, lo_delay, lo_amp, lo_sine and lo_edge.
vlo losrc lobase pulse(0 {lo_amp*(1-lo_sine)} {lo_delay} {lo_edge} {lo_edge} {lo_duty/(2*flo)-lo_edge} {1/(2*flo)})
vlosine lobase 0 sin({lo_amp*lo_sine/2} {lo_amp*lo_sine/2} {2*flo} {lo_delay})
rlo losrc lo2x 50

* RF: three tones in series behind 50 ohm and the 1 pF pad
vrf1 rfsrc1 0 sin(0 {vrf1} {frf1})
vrf2 rfsrc2 rfsrc1 sin(0 {vrf2} {frf2})
vrf3 rfsrc rfsrc2 sin(0 {vrf3} {frf3})
rrf rfsrc rfin 50
cpad rfin 0 1p

xdut rfin lo2x en bbip bbin bbqp bbqn vdd 0 nqm_rx

* next stage: 1 pF per output and 40 kohm across each pair, an active filter's input
cli bbip 0 1p
cln bbin 0 1p
clqp bbqp 0 1p
clqn bbqn 0 1p
rli bbip bbin 40k
rlq bbqp bbqn 40k
