* tia_pair: I and Q TIAs, each with its own mismatch, closed loop at 5 MHz

.param rsource=780 fif=5e6
.csparam fif={fif}

* supplies and references
vsup vdd 0 {vdd}
ven en 0 {vdd}
rvcm1 vdd vcm 30k
rvcm2 vcm 0 10k
* Still an ideal 20 uA, unlike tia_ac and dcc_ota. With the bias cell's own currents the
* I-Q phase at 5 MHz spreads to -0.88 to +0.70 degrees over 20 sets at ss_cold, outside the
* mismatch row, because the TIA runs at 12.85 uA there; the TIA must be fixed first.
ibiasi ibiasi 0 dc 20u
ibiasq ibiasq 0 dc 20u

* mixer source as its Norton equivalent, open for the common mode
* Both cells see the same stimulus and bench resistors that draw no mismatch,
* so any difference between them is the cells' own.
xtiai inpi inni outpi outni vcm ibiasi en vdd 0 tia
rsourcei inpi inni {rsource}
isignali inni inpi dc 0 ac 1u
cloadpi outpi 0 1p
cloadni outni 0 1p

xtiaq inpq innq outpq outnq vcm ibiasq en vdd 0 tia
rsourceq inpq innq {rsource}
isignalq innq inpq dc 0 ac 1u
cloadpq outpq 0 1p
cloadnq outnq 0 1p

* operating point guess, the outputs at vcm as in tia_ac
.nodeset v(outpi)={vdd/4} v(outni)={vdd/4} v(xtiai.vcms)={vdd/4}
.nodeset v(outpq)={vdd/4} v(outnq)={vdd/4} v(xtiaq.vcms)={vdd/4}

.control
op
let vocm_i_mv = 500*(v(outpi) + v(outni))
let vocm_q_mv = 500*(v(outpq) + v(outnq))
echo "vocm_i_mv = $&vocm_i_mv"
echo "vocm_q_mv = $&vocm_q_mv"

ac lin 1 $&fif $&fif
let zi = (v(outpi) - v(outni))/1e-6
let zq = (v(outpq) - v(outnq))/1e-6
let zt_i_db = db(zi)
let zt_i_deg = 180/pi*cph(zi)
let zt_q_db = db(zq)
let zt_q_deg = 180/pi*cph(zq)
let zt_ratio_db = db(zi/zq)
let zt_phase_diff_deg = 180/pi*cph(zi/zq)
echo "zt_i_db = $&zt_i_db"
echo "zt_i_deg = $&zt_i_deg"
echo "zt_q_db = $&zt_q_db"
echo "zt_q_deg = $&zt_q_deg"
echo "zt_ratio_db = $&zt_ratio_db"
echo "zt_phase_diff_deg = $&zt_phase_diff_deg"

* loaded amplifier gain of each TIA, for the model's input impedance
let ai = (v(outpi) - v(outni))/(v(inpi) - v(inni))
let aq = (v(outpq) - v(outnq))/(v(inpq) - v(innq))
let amp_i_db = db(ai)
let amp_i_deg = 180/pi*cph(ai)
let amp_q_db = db(aq)
let amp_q_deg = 180/pi*cph(aq)
echo "amp_i_db = $&amp_i_db"
echo "amp_i_deg = $&amp_i_deg"
echo "amp_q_db = $&amp_q_db"
echo "amp_q_deg = $&amp_q_deg"
shell python3 $ROOT/measurement/cpu.py
.endc
.end
