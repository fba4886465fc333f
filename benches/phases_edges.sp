Phase generator edges on a ramped ck

* phase generator alone at 100 kHz
* iphase takes one unit of 4 nA into the block's NMOS diode. ck ramps over 1 us as the ring's node does,
* & enters through 100 kOhm.
.param per=10u ramp=1u
vsup vdd 0 {vdd}
ven en 0 pwl(0 0 2u 0 2.005u {vdd})
iph vdd iphase 4n
vck ck_src 0 pulse(0 {vdd} 2.5u {ramp} {ramp} {per/2-ramp} {per})
rck ck_src ck 100k
xph vdd 0 en iphase ck p1 p2 clk phases
cp1 p1 0 5f
cp2 p2 0 5f
cclk clk 0 20f

.control
set num_threads=1
save v(vdd) v(ck) v(p1) v(p2)
tran 5n 60u 0 5n

* scan the edges
* A period runs from one rising ck edge to the next. From the third edge on, each period must hold exactly
* one rise of each phase through vdd/2. Each phase rise through 10% is timed from the other phase's last
* fall through 10%; a rise while the other phase is still high waits for that fall & counts negative.
* Each phase crossing of vdd/2 is also timed from the last ck crossing of vdd/2 before it.
let vdd_v = v(vdd)[0]
let half = vdd_v/2
let low = 0.1*vdd_v
let tt = time
let ck = v(ck)
let p1 = v(p1)
let p2 = v(p2)
let n = length(tt)
let edges = 0
let rises1 = 0
let rises2 = 0
let judged = 0
let missed = 0
let fall1 = -1
let fall2 = -1
let wait1 = -1
let wait2 = -1
let gap = 1
let ck_edge = -1
let delay = 0
let i = 1
while i < n
  let j = i - 1
  let dt = tt[i] - tt[j]
  if edges >= 3
    if (ck[j] - half)*(ck[i] - half) < 0
      let ck_edge = tt[j] + dt*(half - ck[j])/(ck[i] - ck[j])
    end
    if ck_edge > 0 & (p1[j] - half)*(p1[i] - half) < 0
      let answer = tt[j] + dt*(half - p1[j])/(p1[i] - p1[j])
      if answer - ck_edge > delay
        let delay = answer - ck_edge
      end
    end
    if ck_edge > 0 & (p2[j] - half)*(p2[i] - half) < 0
      let answer = tt[j] + dt*(half - p2[j])/(p2[i] - p2[j])
      if answer - ck_edge > delay
        let delay = answer - ck_edge
      end
    end
  end
  if ck[j] < half & ck[i] >= half
    let edges = edges + 1
    if edges >= 4
      let judged = judged + 1
      if rises1 <> 1 | rises2 <> 1
        let missed = missed + 1
      end
    end
    let rises1 = 0
    let rises2 = 0
  end
  if p1[j] < half & p1[i] >= half
    let rises1 = rises1 + 1
  end
  if p2[j] < half & p2[i] >= half
    let rises2 = rises2 + 1
  end
  if edges >= 3
    if p1[j] > low & p1[i] <= low
      let fall1 = tt[j] + dt*(p1[j] - low)/(p1[j] - p1[i])
      if wait2 > 0
        if wait2 - fall1 < gap
          let gap = wait2 - fall1
        end
        let wait2 = -1
      end
    end
    if p2[j] > low & p2[i] <= low
      let fall2 = tt[j] + dt*(p2[j] - low)/(p2[j] - p2[i])
      if wait1 > 0
        if wait1 - fall2 < gap
          let gap = wait1 - fall2
        end
        let wait1 = -1
      end
    end
    if p1[j] < low & p1[i] >= low
      let rise = tt[j] + dt*(low - p1[j])/(p1[i] - p1[j])
      if p2[i] > low
        let wait1 = rise
      else
        if fall2 > 0
          if rise - fall2 < gap
            let gap = rise - fall2
          end
        end
      end
    end
    if p2[j] < low & p2[i] >= low
      let rise = tt[j] + dt*(low - p2[j])/(p2[i] - p2[j])
      if p1[i] > low
        let wait2 = rise
      else
        if fall1 > 0
          if rise - fall1 < gap
            let gap = rise - fall1
          end
        end
      end
    end
  end
  let i = i + 1
end

* A period that the run never reached counts as missed.
let missed = missed + 3 - judged
let gap_ns = 1e9*gap
let delay_ns = 1e9*delay
echo "periods = $&judged"
echo "missed = $&missed"
echo "gap_ns = $&gap_ns"
echo "delay_ns = $&delay_ns"
.endc

.end
