* Detector bench: mean pump current with fb 20% fast and 20% slow at each N
.include spice/tapro_refbuf.spice
.include spice/tapro_div456.spice
.include spice/tapro_pfd.spice
.include spice/tapro_cp.spice

* supplies, trim code 3, pump enabled, N = 8 until the control block sets it
vavdd avdd 0 {vdd}
vlogic logic 0 {dvdd}
vzerocode zerocode 0 0
vs0 s0 0 0
vs1 s1 0 0

* reference, 50 ohm and 100 ps edges
vrefsrc refsrc 0 pulse(0 {vdd} 3.95n 100p 100p 9.9n 20n)
rrefsrc refsrc refin 50
xrefbuf avdd 0 refin ref tapro_refbuf
cref ref 0 10f

* div2's output, 50 ohm and 100 ps edges at half the ring clock, squared by a refbuf copy into
* div456 with its wire load. div2 itself is left out, because its clock at up to 1.44 GHz would
* set the time step of every run, and fb still comes from div456's own output stage. The control
* block sets the clock's edges, and s0 and s1, for each case.
vclk csrc 0 pwl(0 0 1n 0)
rclk csrc cin 50
xdrive avdd 0 cin half tapro_refbuf
chalf half 0 5f
xdiv456 avdd 0 half s0 s1 fb tapro_div456
cfb fb 0 20f

* detector and pump, vctrl and the zero node held at 0.6 V
xpfd avdd 0 ref fb up dn tapro_pfd
cup up 0 3f
cdn dn 0 3f
xcp avdd 0 logic logic up dn zerocode zerocode logic logic zerocode vctrl zero tapro_cp
vhold vctrl 0 0.6
vzero zero 0 0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(ref) v(fb) i(vhold)

* The ring clock runs at N x 50 MHz x ratio, the ratio 1.2 (fast) or 0.8 (slow). fb then slips
* one whole period against the reference every 100 ns, and its edges meet the reference at six
* (fast) or four (slow) phases a beat, a step of 20 ns / 6 or 20 ns / 4 apart. The clock starts
* 2 ns in and runs high for 1 / ring - 100 ps of its period of 2 / ring.
*
* Each case takes four beats in one run, at four start phases spread across one step. Once
* between beats the clock's low time is stretched by a quarter step, so beat k sees fb k quarter
* steps later than beat 0, as a run whose clock started k quarter steps later would. One
* operating point and one warm-up then serve four beats.
*
* A stretch must fall between the fb edges on either side of the reference edge that starts the
* next beat, and that edge must come more than three quarter steps after the fb edge before it,
* or a later beat would start with fb at another level than its own phase gives. Where fb's
* edges lie depends on the divider's count at the operating point, which differs between
* corners, so each run stops at 40 ns and takes fb's first rise. The beats then start at the
* first reference edge from 24 ns on that comes a whole step after an fb edge, and each stretch
* falls in the clock cycle nearest the middle of its gap. detector_post.py finds the beats from
* the stretches and fails where one misses.
*
* The cases differ only in s0, s1 and the clock, so alter sets those sources and no run needs the
* reset that alterparam would, about 1 CPU s each. Each run stops just after its fourth beat.
*
* Each run steps at most 50 ps, 55 steps a period of div456's fastest clock (360 MHz). Against
* 25 ps it moved the mean currents at tt by 4.5% at most, the fast case at N = 12. A 100 ps step
* moved that case by 14% from the 25 ps run, more than a tenth of its distance from zero, so it
* was not taken (at 25 ps a plain ngspice run of the deck that signoff sim wrote on commit
* e4f28a3, at 50 and 100 ps signoff sim on copies of that commit).
let vdd = @vavdd[dc]
let dvdd = @vlogic[dc]
let middle = vdd / 2

* cases in the order of the loops below
compose ratios values 1.2 0.8 1.2 0.8 1.2 0.8
compose s0s values 0 0 1 1 0 0
compose s1s values 0 0 0 0 1 1
compose fbedges values 6 4 6 4 6 4

let i = 0
foreach divide 8 10 12
  foreach case fast slow
    alter vs0 dc = s0s[i] * dvdd
    alter vs1 dc = s1s[i] * dvdd
    let period = 2 / ($divide * 50e6 * ratios[i])
    let high = period / 2 - 100p
    let fbhalf = 50n / fbedges[i]
    let slip = 20n / fbedges[i] / 4
    let beats = $divide / 2 * fbedges[i]

    * clock corners, four a cycle, as time and value pairs, first with no stretch
    let cycles = floor(503n / period) + 2
    let corner = vector(8 * cycles)
    let cycle = floor(corner / 8)
    let place = corner - 8 * cycle
    let even = 1 - (place - 2 * floor(place / 2))
    let first = 2 * cycles
    let rise = 2n + cycle * period + slip * ((cycle ge first) + (cycle ge first + beats) + (cycle ge first + 2 * beats))
    let pwl = even * (rise + 100p * (place ge 2) + high * (place ge 4) + 100p * (place ge 6)) + (1 - even) * vdd * ((place eq 3) + (place eq 5))
    alter @vclk[pwl] = pwl

    * warm-up, then fb's first rise and the reference's second, where the figures may begin.
    * ngspice warns that 40 ns lies before the end of the run before, and still stops there.
    stop when time > 40n
    tran 1p 505n 0 50p
    let fbwave = v(fb)
    let refwave = v(ref)
    let times = time
    let fbrise = 0
    let refrise = 0
    let refrises = 0
    let k = 1
    while (k lt length(times)) and ((refrises lt 2) or (fbrise eq 0))
      if (refrises lt 2) and (refwave[k - 1] lt middle) and (refwave[k] ge middle)
        let refrises = refrises + 1
        let refrise = times[k - 1] + (middle - refwave[k - 1]) * (times[k] - times[k - 1]) / (refwave[k] - refwave[k - 1])
      end
      if (fbrise eq 0) and (fbwave[k - 1] lt middle) and (fbwave[k] ge middle)
        let fbrise = times[k - 1] + (middle - fbwave[k - 1]) * (times[k] - times[k - 1]) / (fbwave[k] - fbwave[k - 1])
      end
      let k = k + 1
    end

    * first reference edge a whole step after fb's edge before it
    let edge = 0
    while edge lt 5
      let start = refrise + 20n * edge
      let lead = start - fbrise - fbhalf * floor((start - fbrise) / fbhalf)
      if lead ge 4 * slip
        break
      end
      let edge = edge + 1
    end

    * Stretches one, two and three beats on, each before the clock cycle nearest the middle of the
    * span from fb's edge before the reference edge, two quarter steps later by the third stretch,
    * to 1 ns before fb's next edge, which leaves div456 its delay from the clock.
    let first = floor((start + 100n + (fbhalf - 1n + 2 * slip) / 2 - lead - 2n) / period + 0.5)
    let rise = 2n + cycle * period + slip * ((cycle ge first) + (cycle ge first + beats) + (cycle ge first + 2 * beats))
    let pwl = even * (rise + 100p * (place ge 2) + high * (place ge 4) + 100p * (place ge 6)) + (1 - even) * vdd * ((place eq 3) + (place eq 5))
    alter @vclk[pwl] = pwl
    let stop = start + 401n
    delete all
    stop when time > $&stop
    resume

    wrdata fd_n{$divide}_{$case}.txt v(ref) v(fb) i(vhold)
    delete all
    destroy all
    let i = i + 1
  end
end
.endc
.end
