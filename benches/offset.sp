Gumtik comparator offset by bisection

.param code=8 calmode=0 dv=0

* supplies, ramped from zero so that every bisection step starts from the same state
vvdda vdda 0 pwl(0 0 1n {vdd})
vvddd vddd 0 pwl(0 0 1n {vdd})
vvss vss 0 0
vdriver vdriver 0 pwl(0 0 1n {vdd})

* clock from a CMOS driver through 50 ohm, rising edges at 2, 12 and 22 ns
vclock_source clock_source 0 pulse({vdd} 0 2n 100p 100p 4.9n 10n)
xclock_p clock_driven clock_source vdriver vdriver sg13_lv_pmos w=8u l=0.13u
xclock_n clock_driven clock_source vss vss sg13_lv_nmos w=4u l=0.13u
rclock clock_driven clk 50

* input through 50 ohm
vinput input_source 0 {vcm + dv}
rinput input_source vin 50

* tap through the ladder's Thevenin resistance at mid-scale and its 4.5 pF decoupling
vtap tap_source 0 {vcm}
rtap tap_source tap 200
xctap tap vss cap_cmim w=55u l=55u

* trim code and cal as static logic levels
vtrim0 trim0_source 0 {vdd * (code - 2 * floor(code / 2))}
vtrim1 trim1_source 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim2 trim2_source 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim3 trim3_source 0 {vdd * floor(code / 8)}
vcal cal_source 0 {vdd * calmode}
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k
rcal cal_source cal 1k

* blocks
xphase vddd vss clk az hdr_b pd smp ev srl gumtik_phase
xbias vdda vss vbp gumtik_bias
xcmp vdda vss vin tap vbp cal az hdr_b pd smp ev trim0 trim1 trim2 trim3 outp outn gumtik_cmp
xsr vddd vss srl outp outn q qb gumtik_sr

* next stage on the latch outputs, the bubble gate and therm buffer
xq_load_p q_load q vddd vddd sg13_lv_pmos w=1u l=0.13u
xq_load_n q_load q vss vss sg13_lv_nmos w=0.5u l=0.13u
xqb_load_p qb_load qb vddd vddd sg13_lv_pmos w=1u l=0.13u
xqb_load_n qb_load qb vss vss sg13_lv_nmos w=0.5u l=0.13u

* the other 14 comparators on each phase line, same devices as in gumtik_cmp
xother_az vss az vss vss sg13_lv_nmos w=8.4u l=0.13u ng=28
xother_pd vss pd vss vss sg13_lv_nmos w=14u l=0.13u ng=28
xother_hdr vdda hdr_b vdda vdda sg13_lv_pmos w=28u l=0.13u ng=28
vother_input other_input 0 {vcm}
xother_smp other_input smp other_input vss sg13_lv_nmos w=112u l=0.5u ng=28
xother_evb_p other_evb ev vdda vdda sg13_lv_pmos w=16.8u l=0.13u ng=14
xother_evb_n other_evb ev vss vss sg13_lv_nmos w=8.4u l=0.13u ng=14

* the other 14 tails on vbp, switched into a resistive stand-in for their pairs
xother_tail other_t vbp vdda vdda sg13_lv_pmos w=168u l=0.5u ng=56
xother_boost vss other_t vss vss sg13_lv_nmos w=28u l=2u ng=14
xother_switch other_x other_evb other_t vdda sg13_lv_pmos w=56u l=0.13u ng=28
xother_pair other_x vss vss rppd w=2u l=22u
xother_reset other_x pd vss vss sg13_lv_nmos w=14u l=0.13u ng=28

* the other 14 latches on srl
xother_srl_n vss srl vss vss sg13_lv_nmos w=28u l=0.13u ng=28
xother_srl_p vddd srl vddd vddd sg13_lv_pmos w=8.4u l=0.13u ng=28

* routes along the comparator row, estimate
cwire_az az vss 40f
cwire_hdr hdr_b vss 40f
cwire_pd pd vss 40f
cwire_smp smp vss 40f
cwire_ev ev vss 40f
cwire_srl srl vss 40f
cwire_vbp vbp vss 20f

.control
set num_threads=1

* Bisection runs in one transient. Every 20 ns (two cycles) q is read while srl is
* still high, and the input source is moved before the next sampling edge.
let low = -40m
let high = 40m
let middle = 0
let step = 0
let t_read = 26.8n
save v(q) v(qb) v(outp) v(outn) v(pd) v(vddd) v(tap_source)
stop when time > $&t_read
tran 20p 220n
while const.step < 10
  let q_end = v(q)[length(v(q)) - 1]
  let qb_end = v(qb)[length(v(qb)) - 1]
  if q_end > qb_end
    let const.high = const.middle
  else
    let const.low = const.middle
  end
  let const.middle = (const.low + const.high) / 2
  let const.step = const.step + 1
  if const.step < 10
    let level = v(tap_source)[length(v(tap_source)) - 1] + const.middle
    alter vinput dc = $&level
    let const.t_read = const.t_read + 20n
    delete all
    stop when time > $&const.t_read
    resume
  end
end

* a search that ends on a bound found no threshold, so no figure is printed
let offset_mv = 1000 * const.middle
if abs(offset_mv) < 39.8
  echo "offset_mv = $&offset_mv"
else
  echo "no threshold within 40 mV of vcm"
end

* stored difference at the end of the last pre-discharge
let half = v(vddd)[length(v(vddd)) - 1] / 2
meas tran pd_end when v(pd)=$&half fall=LAST
let difference = v(outp) - v(outn)
meas tran stored find difference at=$&pd_end
let stored_difference_mv = 1000 * stored
echo "stored_difference_mv = $&stored_difference_mv"
.endc

.end
