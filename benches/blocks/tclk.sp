* tclk: the phase generator and clock detector alone (schematic netlist), one corner a run.
* tt 1.8 V 27 C here; benches/blocks/tclk.sh rewrites the .lib corner, vsup and .temp for
* ss_cold (ss 1.62 V -40 C), ss_hot (ss 1.62 V 85 C) and ff_cold (ff 1.98 V -40 C).
* Timeline (us): tune = en = 1 from 0, the clock held low; the 20 MHz clock starts at 0.54
* (first edge rising, 0.5505); stops high at 4.012 (last edge rising, 4.0005); starts at 9.612
* (first edge falling, 9.6255); stops low at 11.64 (last edge falling, 11.6255); starts at 17.24
* (first edge rising, 17.2505); runs at 40 MHz from 18.04 and at 10 MHz from 19.54, at 20 MHz
* again from 21.04; tune falls at 21.512 with the clock running; the clock stops low at 23.04 and
* starts at 24.54; tune rises at 25.012 with the clock running; end at 26.
* The clock: 0/vsup pulses with 1 ns edges through 50 Ohm; one of three rates (sel), or its
* held level (hold) while stopped; each switch falls where the pulses sit at that level, so no
* runt edge is made.
* Loads: each phase 60 fF of switch gates + 20 fF estimated wire; tmode 50 fF of gates
* (transmission gates in pbias and the loop) + 50 fF estimated wire.
* Figures (printed name = value; times in ns, currents in uA; crossings at vdd/2):
*  nov_ns          min of the two non-overlaps (p1 falling to p2 rising, p2 falling to p1 rising)
*  hi1_ns hi2_ns   p1, p2 high time
*  edge_ns         the slowest 10-90 % edge of p1 p1b p2 p2b at their loads
*  trise1_ns trise2_ns trise3_ns   tmode rising after the first clock edge of each start
*                  (low, high, low); trise_tune_ns after tune rises with the clock running
*  tfall_hi_ns tfall_lo_ns   tmode falling after the last clock edge, clock held high / low
*  iavg_ua         average supply current at 20 MHz (2-4 us, 40 periods)
*  ioff_run_ua ioff_stop_ua  supply current with tune = 0, clock running / stopped
*  tm_min40 tm_min10  lowest tmode while the clock runs at 40 / 10 MHz, in V
*  tm_off_max      highest tmode while tune = 0, in V
*  tm_stop_max     highest tmode from 1.5 us after each stop to the next start (no chatter), in V
*  tm_edge_ns      the slower 10-90 % edge of tmode (first fall, second rise)
.param vsup=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlists/tclk.spice
.temp 27
.option method=gear

vdd1 vdd1 0 {vsup}
ven en 0 {vsup}
vtune1 tune1 0 PWL(0 {vsup} 21.512u {vsup} 21.513u 0 25.012u 0 25.013u {vsup})

vr20 r20 0 PULSE(0 {vsup} 0 1n 1n 24n 50n)
vr40 r40 0 PULSE(0 {vsup} 0 1n 1n 11.5n 25n)
vr10 r10 0 PULSE(0 {vsup} 50n 1n 1n 49n 100n)
venck enck 0 PWL(0 0 0.54u 0 0.54001u 1 4.012u 1 4.01201u 0 9.612u 0 9.61201u 1
+ 11.64u 1 11.64001u 0 17.24u 0 17.24001u 1 23.04u 1 23.04001u 0 24.54u 0 24.54001u 1)
vhold hold 0 PWL(0 0 3.9u 0 3.901u {vsup} 9.7u {vsup} 9.701u 0)
vsel sel 0 PWL(0 0 18.04u 0 18.04001u 1 19.54u 1 19.54001u 2 21.04u 2 21.04001u 0)
bck cks 0 V = v(enck) > 0.5 ? (v(sel) < 0.5 ? v(r20) : (v(sel) < 1.5 ? v(r40) : v(r10))) : v(hold)
rck cks clk 50

X1 clk tune1 en p1 p1b p2 p2b tm vdd1 0 tclk
* 60 fF of switch gates + 20 fF estimated wire on each phase
cp1 p1 0 80f
cp1b p1b 0 80f
cp2 p2 0 80f
cp2b p2b 0 80f
* tmode: 50 fF of gates + 50 fF estimated wire
ctm tm 0 100f

.save v(p1) v(p1b) v(p2) v(p2b) v(tm) v(vdd1) i(vdd1) v(clk)
.control
set num_threads=1
tran 0.1n 26u 0 0.1n
let vsup = v(vdd1)[0]
* a measure that fails (no crossing in its window) leaves the value 1 s: printed as 1e9 ns
let t_r1 = 1
let t_r2 = 1
let t_r3 = 1
let t_r4 = 1
let t_f1 = 1
let t_f2 = 1
let vh = 0.5 * vsup
let v10 = 0.1 * vsup
let v90 = 0.9 * vsup
meas tran nov12 trig v(p1) val=vh fall=1 td=3.0u targ v(p2) val=vh rise=1 td=3.0u
meas tran nov21 trig v(p2) val=vh fall=1 td=3.0u targ v(p1) val=vh rise=1 td=3.0u
meas tran hi1 trig v(p1) val=vh rise=1 td=3.0u targ v(p1) val=vh fall=1 td=3.0u
meas tran hi2 trig v(p2) val=vh rise=1 td=3.01u targ v(p2) val=vh fall=1 td=3.04u
meas tran tr_p1 trig v(p1) val=v10 rise=1 td=3.0u targ v(p1) val=v90 rise=1 td=3.0u
meas tran tf_p1 trig v(p1) val=v90 fall=1 td=3.0u targ v(p1) val=v10 fall=1 td=3.0u
meas tran tr_p1b trig v(p1b) val=v10 rise=1 td=3.0u targ v(p1b) val=v90 rise=1 td=3.0u
meas tran tf_p1b trig v(p1b) val=v90 fall=1 td=3.0u targ v(p1b) val=v10 fall=1 td=3.0u
meas tran tr_p2 trig v(p2) val=v10 rise=1 td=3.0u targ v(p2) val=v90 rise=1 td=3.0u
meas tran tf_p2 trig v(p2) val=v90 fall=1 td=3.0u targ v(p2) val=v10 fall=1 td=3.0u
meas tran tr_p2b trig v(p2b) val=v10 rise=1 td=3.0u targ v(p2b) val=v90 rise=1 td=3.0u
meas tran tf_p2b trig v(p2b) val=v90 fall=1 td=3.0u targ v(p2b) val=v10 fall=1 td=3.0u
meas tran t_r1 when v(tm)=vh rise=1 td=0.5u
meas tran t_f1 when v(tm)=vh fall=1 td=4u
meas tran t_r2 when v(tm)=vh rise=1 td=9.6u
meas tran t_f2 when v(tm)=vh fall=1 td=11.6u
meas tran t_r3 when v(tm)=vh rise=1 td=17.2u
meas tran t_r4 when v(tm)=vh rise=1 td=25.012u
meas tran iavg avg i(vdd1) from=2u to=4u
meas tran ioffr avg i(vdd1) from=22u to=23u
meas tran ioffs avg i(vdd1) from=23.5u to=24.5u
meas tran tm_min40 min v(tm) from=18.04u to=19.54u
meas tran tm_min10 min v(tm) from=19.54u to=21.04u
meas tran tm_off_max max v(tm) from=21.6u to=25u
meas tran tm_stop_max max v(tm) from=5.5u to=9.6u
meas tran tm_stop_max2 max v(tm) from=13.2u to=17.2u
meas tran tmf_edge trig v(tm) val=v90 fall=1 td=4u targ v(tm) val=v10 fall=1 td=4u
meas tran tmr_edge trig v(tm) val=v10 rise=1 td=9.6u targ v(tm) val=v90 rise=1 td=9.6u
let nov_ns = 1e9 * min(nov12, nov21)
let hi1_ns = 1e9 * hi1
let hi2_ns = 1e9 * hi2
let edge_ns = 1e9 * max(max(max(tr_p1, tf_p1), max(tr_p1b, tf_p1b)), max(max(tr_p2, tf_p2), max(tr_p2b, tf_p2b)))
let trise1_ns = 1e9 * (t_r1 - 0.5505u)
let trise2_ns = 1e9 * (t_r2 - 9.6255u)
let trise3_ns = 1e9 * (t_r3 - 17.2505u)
let trise_tune_ns = 1e9 * (t_r4 - 25.012u)
let tfall_hi_ns = 1e9 * (t_f1 - 4.0005u)
let tfall_lo_ns = 1e9 * (t_f2 - 11.6255u)
let tm_edge_ns = 1e9 * max(tmf_edge, tmr_edge)
let tm_stop_max = max(tm_stop_max, tm_stop_max2)
let iavg_ua = -1e6 * iavg
let ioff_run_ua = -1e6 * ioffr
let ioff_stop_ua = -1e6 * ioffs
print nov_ns hi1_ns hi2_ns edge_ns trise1_ns trise2_ns trise3_ns trise_tune_ns tfall_hi_ns tfall_lo_ns iavg_ua ioff_run_ua ioff_stop_ua tm_min10 tm_min40 tm_off_max tm_stop_max tm_edge_ns
.endc
.end
