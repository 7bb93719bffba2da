* pulse_ratio -- minimum clock pulses of both flip-flops
* ---------------------------------------------------------------------------
* Each flip-flop stores a new level with a clock-high pulse (slave) or a
* clock-low pulse (master) of width w, with 50 ps clock edges and 5 fF of
* load, as ixw-char's pulse searches do. A width passes on the output where
* Q holds the new level at the end and has crossed half the supply within
* 1.10 times its clock-to-Q at 2.5 ns. It passes on the nodes where every
* node of the written latch is within 10 % of the supply from its rail, or
* from its level after a 2.5 ns pulse for a node behind one pass device,
* 20 ns after the closing edge, and Q is right after the next edge. Each
* limit is bisected in 8 steps from 2.5 ns down to the clock edges
* themselves, storing 0 and 1. A flip-flop's pulse is the longest of the
* four limits, and the ratios are ixw_dff_fb's over ixw_dff_dice's. Both
* flip-flops are searched side by side in one run of each trial, and
* every run starts from a supply ramp, with no node sets.
* ---------------------------------------------------------------------------
.csparam vsupply={vdd}

vsup  sup   0 pwl(0 0 0.5n {vdd})
* Sources that the search alters: ten points for a clock, three for data
vclkd clk_d 0 pwl(0 0 1n 0 2n 0 3n 0 4n 0 5n 0 6n 0 7n 0 8n 0 9n 0)
vdatd dat_d 0 pwl(0 0 1n 0 2n 0)
vclkf clk_f 0 pwl(0 0 1n 0 2n 0 3n 0 4n 0 5n 0 6n 0 7n 0 8n 0 9n 0)
vdatf dat_f 0 pwl(0 0 1n 0 2n 0)
xd    dat_d clk_d q_d sup 0 ixw_dff_dice
xf    dat_f clk_f q_f sup 0 ixw_dff_fb
cqd   q_d 0 5f
cqf   q_f 0 5f

.control
let v = vsupply
let half = v / 2
let tc = 0.05e-9 / 0.6
let ph = 3e-9 + 2 * tc
let e1 = 1e-9 + tc
let f1 = e1 + ph
let shortest = 1.05 * tc
let settle = 20e-9
let far = 200e-9

* Vectors made before the first run stay visible after every later run
foreach name round ok cell at mid trig stop from to k1 k2 k3 k4 k5 a1 b1 a2 b2 a3 b3 a4 b4 a5 b5 a6 b6
  let $name = 0
end
foreach name pass_d fail_d done_d w_d e2_d close_d end_d dt_d dl_d pass_f fail_f done_f w_f e2_f close_f end_f dt_f dl_f
  let $name = 0
end
foreach c d f
  foreach slot 000 001 010 011 100 101 110 111
    let lim_$c$slot = 0
  end
end
foreach n sbl sbr sql sqr mbl mbr mql mqr
  let ref$n = 0
end

foreach crit 0 1
  foreach kind 0 1
    foreach dat 0 1
      let pass_d = 2.5e-9
      let fail_d = shortest
      let pass_f = 2.5e-9
      let fail_f = shortest
      let done_d = 0
      let done_f = 0
      let round = 0
      while round < 10
        * widths of this round: the generous end, the short end, then midpoints
        if round = 0
          let w_d = pass_d
          let w_f = pass_f
        else
          if round = 1
            let w_d = fail_d
            let w_f = fail_f
          else
            let w_d = (pass_d + fail_d) / 2
            let w_f = (pass_f + fail_f) / 2
          end
        end

        * clock and data waveforms of each flip-flop
        foreach c d f
          let k1 = e1
          if $kind = 0
            let e2_$c = f1 + ph + 3e-9
            let close_$c = e2_$c + w_$c
            let k2 = f1
            let k3 = e2_$c
            let k4 = close_$c
            let k5 = far
            let dt_$c = f1 + 2e-9
          else
            let e2_$c = e1 + ph + 3e-9 + w_$c
            let close_$c = e2_$c
            let k2 = e1 + ph + 3e-9
            let k3 = e2_$c
            let k4 = far
            let k5 = far + 10e-9
            let dt_$c = e1 + 3e-9
          end
          let end_$c = close_$c + ph
          if $crit = 1
            let end_$c = close_$c + settle + 1e-9 + ph
            if $kind = 0
              let k5 = close_$c + settle + 1e-9
            else
              let k4 = close_$c + settle + 1e-9
            end
          end
          let a1 = k1 - tc / 2
          let b1 = k1 + tc / 2
          let a2 = k2 - tc / 2
          let b2 = k2 + tc / 2
          let a3 = k3 - tc / 2
          let b3 = k3 + tc / 2
          let a4 = k4 - tc / 2
          let b4 = k4 + tc / 2
          let a5 = k5 - tc / 2
          let b5 = k5 + tc / 2
          alter vclk$c pwl = [ 0 0 $&a1 0 $&b1 $&v $&a2 $&v $&b2 0 $&a3 0 $&b3 $&v $&a4 $&v $&b4 0 $&a5 0 $&b5 $&v ]
          let from = (1 - $dat) * v
          let to = $dat * v
          let a6 = dt_$c - tc / 2
          let b6 = dt_$c + tc / 2
          alter vdat$c pwl = [ 0 $&from $&a6 $&from $&b6 $&to ]
        end

        let stop = end_d
        if end_f > stop
          let stop = end_f
        end
        let stop = stop + 0.137e-9
        tran 1e-11 $&stop 0 1e-10

        * judge each flip-flop; cell 1 is ixw_dff_fb
        let cell = 0
        foreach c d f
          let ok = 1
          let at = end_$c - 0.05e-9
          meas tran qend find v(q_$c) at=$&at
          let qend = qend / v
          if abs(qend - $dat) > 0.10
            let ok = 0
          end
          if $crit = 0
            if round = 0
              let trig = e2_$c - tc
              if $dat = 1
                meas tran dl trig v(clk_$c) val=$&half rise=2 targ v(q_$c) val=$&half rise=1 td=$&trig
              else
                meas tran dl trig v(clk_$c) val=$&half rise=2 targ v(q_$c) val=$&half fall=1 td=$&trig
              end
              let dl_$c = dl
            end
            let at = e2_$c + 1.10 * dl_$c
            meas tran qpush find v(q_$c) at=$&at
            if abs(qpush / v - $dat) > 0.5
              let ok = 0
            end
          else
            let at = close_$c + settle
            if $kind = 0
              set same = ( sb sq )
              set other = ( sa sc )
              set passed = ( sbl sbr sql sqr )
            else
              set same = ( ma mc )
              set other = ( mb mq )
              set passed = ( mbl mbr mql mqr )
            end
            * written nodes go to their rails
            foreach n $same
              if cell = 0
                meas tran lv find v(xd.$n) at=$&at
              else
                meas tran lv find v(xf.$n) at=$&at
              end
              if abs(lv / v - $dat) > 0.10
                let ok = 0
              end
            end
            foreach n $other
              if cell = 0
                meas tran lv find v(xd.$n) at=$&at
              else
                meas tran lv find v(xf.$n) at=$&at
              end
              if abs(lv / v - 1 + $dat) > 0.10
                let ok = 0
              end
            end
            * passed nodes go to their levels after the generous pulse
            if cell = 1
              foreach n $passed
                meas tran lv find v(xf.$n) at=$&at
                if round = 0
                  let ref$n = lv / v
                end
                if abs(lv / v - ref$n) > 0.10
                  let ok = 0
                end
              end
            end
          end

          * bisection
          if round = 0
            if ok = 0
              echo "pulse_ratio: x$c does not store $dat with a 2.5 ns pulse"
              quit 1
            end
          else
            if round = 1
              if ok = 1
                let pass_$c = fail_$c
                let done_$c = 1
              end
            else
              if done_$c = 0
                let mid = (pass_$c + fail_$c) / 2
                if ok = 1
                  let pass_$c = mid
                else
                  let fail_$c = mid
                end
              end
            end
          end
          let cell = cell + 1
        end
        let round = round + 1
      end
      let lim_d$crit$kind$dat = pass_d * 1e9
      let lim_f$crit$kind$dat = pass_f * 1e9
    end
  end
end

* the longest limit of each pulse, over both levels and both criteria, in ns
let dice_high_output_ns = lim_d000
if lim_d001 > dice_high_output_ns
  let dice_high_output_ns = lim_d001
end
let dice_high_nodes_ns = lim_d100
if lim_d101 > dice_high_nodes_ns
  let dice_high_nodes_ns = lim_d101
end
let dice_high_ns = dice_high_output_ns
if dice_high_nodes_ns > dice_high_ns
  let dice_high_ns = dice_high_nodes_ns
end
let dice_low_output_ns = lim_d010
if lim_d011 > dice_low_output_ns
  let dice_low_output_ns = lim_d011
end
let dice_low_nodes_ns = lim_d110
if lim_d111 > dice_low_nodes_ns
  let dice_low_nodes_ns = lim_d111
end
let dice_low_ns = dice_low_output_ns
if dice_low_nodes_ns > dice_low_ns
  let dice_low_ns = dice_low_nodes_ns
end
let fb_high_output_ns = lim_f000
if lim_f001 > fb_high_output_ns
  let fb_high_output_ns = lim_f001
end
let fb_high_nodes_ns = lim_f100
if lim_f101 > fb_high_nodes_ns
  let fb_high_nodes_ns = lim_f101
end
let fb_high_ns = fb_high_output_ns
if fb_high_nodes_ns > fb_high_ns
  let fb_high_ns = fb_high_nodes_ns
end
let fb_low_output_ns = lim_f010
if lim_f011 > fb_low_output_ns
  let fb_low_output_ns = lim_f011
end
let fb_low_nodes_ns = lim_f110
if lim_f111 > fb_low_nodes_ns
  let fb_low_nodes_ns = lim_f111
end
let fb_low_ns = fb_low_output_ns
if fb_low_nodes_ns > fb_low_ns
  let fb_low_ns = fb_low_nodes_ns
end
let high_ratio = fb_high_ns / dice_high_ns
let low_ratio = fb_low_ns / dice_low_ns
echo "dice_high_ns = $&dice_high_ns"
echo "dice_high_output_ns = $&dice_high_output_ns"
echo "dice_high_nodes_ns = $&dice_high_nodes_ns"
echo "dice_low_ns = $&dice_low_ns"
echo "dice_low_output_ns = $&dice_low_output_ns"
echo "dice_low_nodes_ns = $&dice_low_nodes_ns"
echo "fb_high_ns = $&fb_high_ns"
echo "fb_high_output_ns = $&fb_high_output_ns"
echo "fb_high_nodes_ns = $&fb_high_nodes_ns"
echo "fb_low_ns = $&fb_low_ns"
echo "fb_low_output_ns = $&fb_low_output_ns"
echo "fb_low_nodes_ns = $&fb_low_nodes_ns"
echo "high_ratio = $&high_ratio"
echo "low_ratio = $&low_ratio"
.endc
.end
