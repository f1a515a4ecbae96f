* vdac_ctrl alone in d_cosim: wake-up at code 128, loads, power-down, Off with the clock running
.include $ROOT/bench/vdac_ctrl_cosim.inc

* supply
vddd vddd 0 {vddd}

* clock, 100 MHz, rising edges at 5 ns + k * 10 ns
vclk clk_src 0 pulse(0 {vddd} 4.95n 100p 100p 4.9n 10n)
rclk clk_src clk 50

* Reset is released between a rising and a falling edge, as the host does.
vrst rst_src 0 pwl(0 0 16.95n 0 17.05n {vddd})
rrst rst_src rst_n 50

* control inputs, each change 3 ns ahead of the edge that samples it
* code 128 loaded at 35 ns, EN at 55 ns; after READY, codes 37 (505 ns), 58 (525 ns, a new
* segment on the same tap), 255 and 0 back to back (545 and 555 ns) and 37 (575 ns);
* EN low at 605 ns, then Off until 1000 ns with code 200 loaded at 805 ns
ven en_src 0 pwl(0 0 51.95n 0 52.05n {vddd} 601.95n {vddd} 602.05n 0)
ren en_src en 50
vload load_src 0 pwl(0 0 31.95n 0 32.05n {vddd} 37.95n {vddd} 38.05n 0
+ 501.95n 0 502.05n {vddd} 507.95n {vddd} 508.05n 0
+ 521.95n 0 522.05n {vddd} 527.95n {vddd} 528.05n 0
+ 541.95n 0 542.05n {vddd} 557.95n {vddd} 558.05n 0
+ 571.95n 0 572.05n {vddd} 577.95n {vddd} 578.05n 0
+ 801.95n 0 802.05n {vddd} 807.95n {vddd} 808.05n 0)
rload load_src load 50

* code bits: 128 from 30 ns, 37 from 480 ns, 58 from 520 ns, 255 from 540 ns, 0 from 550 ns,
* 37 from 570 ns, 200 from 780 ns
vcode0 code0_src 0 pwl(0 0 479.95n 0 480.05n {vddd} 519.95n {vddd} 520.05n 0
+ 539.95n 0 540.05n {vddd} 549.95n {vddd} 550.05n 0 569.95n 0 570.05n {vddd} 779.95n {vddd} 780.05n 0)
rcode0 code0_src code0 50
vcode1 code1_src 0 pwl(0 0 519.95n 0 520.05n {vddd} 549.95n {vddd} 550.05n 0)
rcode1 code1_src code1 50
vcode2 code2_src 0 pwl(0 0 479.95n 0 480.05n {vddd} 519.95n {vddd} 520.05n 0
+ 539.95n 0 540.05n {vddd} 549.95n {vddd} 550.05n 0 569.95n 0 570.05n {vddd} 779.95n {vddd} 780.05n 0)
rcode2 code2_src code2 50
vcode3 code3_src 0 pwl(0 0 519.95n 0 520.05n {vddd} 549.95n {vddd} 550.05n 0 779.95n 0 780.05n {vddd})
rcode3 code3_src code3 50
vcode4 code4_src 0 pwl(0 0 519.95n 0 520.05n {vddd} 549.95n {vddd} 550.05n 0)
rcode4 code4_src code4 50
vcode5 code5_src 0 pwl(0 0 479.95n 0 480.05n {vddd} 549.95n {vddd} 550.05n 0
+ 569.95n 0 570.05n {vddd} 779.95n {vddd} 780.05n 0)
rcode5 code5_src code5 50
vcode6 code6_src 0 pwl(0 0 539.95n 0 540.05n {vddd} 549.95n {vddd} 550.05n 0 779.95n 0 780.05n {vddd})
rcode6 code6_src code6 50
vcode7 code7_src 0 pwl(0 0 29.95n 0 30.05n {vddd} 479.95n {vddd} 480.05n 0
+ 539.95n 0 540.05n {vddd} 549.95n {vddd} 550.05n 0 779.95n 0 780.05n {vddd})
rcode7 code7_src code7 50

xctrl clk rst_n en load code0 code1 code2 code3 code4 code5 code6 code7
+ sel_c0 sel_c1 sel_c2 sel_c3 sel_c4 sel_c5 sel_c6 sel_c7 sel_c8 sel_c9 sel_c10
+ sel_c11 sel_c12 sel_c13 sel_c14 sel_c15 sel_c16 sel_f0 sel_f1 sel_f2 sel_f3
+ sel_f4 sel_f5 sel_f6 sel_f7 sel_f8 sel_f9 sel_f10 sel_f11 sel_f12 sel_f13
+ sel_f14 sel_f15 bias_en buf_en clamp ready vddd 0 vdac_ctrl_dig

* level-shifter input load
cc0 sel_c0 0 20f
cc1 sel_c1 0 20f
cc2 sel_c2 0 20f
cc3 sel_c3 0 20f
cc4 sel_c4 0 20f
cc5 sel_c5 0 20f
cc6 sel_c6 0 20f
cc7 sel_c7 0 20f
cc8 sel_c8 0 20f
cc9 sel_c9 0 20f
cc10 sel_c10 0 20f
cc11 sel_c11 0 20f
cc12 sel_c12 0 20f
cc13 sel_c13 0 20f
cc14 sel_c14 0 20f
cc15 sel_c15 0 20f
cc16 sel_c16 0 20f
cf0 sel_f0 0 20f
cf1 sel_f1 0 20f
cf2 sel_f2 0 20f
cf3 sel_f3 0 20f
cf4 sel_f4 0 20f
cf5 sel_f5 0 20f
cf6 sel_f6 0 20f
cf7 sel_f7 0 20f
cf8 sel_f8 0 20f
cf9 sel_f9 0 20f
cf10 sel_f10 0 20f
cf11 sel_f11 0 20f
cf12 sel_f12 0 20f
cf13 sel_f13 0 20f
cf14 sel_f14 0 20f
cf15 sel_f15 0 20f
cbias bias_en 0 20f
cbuf buf_en 0 20f
cclamp clamp 0 20f
cready ready 0 20f

.control
save vddd clk en ready clamp buf_en bias_en sel_c0 sel_c1 sel_c2 sel_c3 sel_c4 sel_c5 sel_c6 sel_c7 sel_c8 sel_c9 sel_c10 sel_c11 sel_c12 sel_c13 sel_c14 sel_c15 sel_c16 sel_f0 sel_f1 sel_f2 sel_f3 sel_f4 sel_f5 sel_f6 sel_f7 sel_f8 sel_f9 sel_f10 sel_f11 sel_f12 sel_f13 sel_f14 sel_f15
tran 20p 1000n

* uniform 20 ps grid, so that samples can be taken by index
linearize
let step = 20p
let mid = vecmax(v(vddd)) / 2
let period = 10n

* wake-up, in cycles from the edge that sees EN high (55 ns)
meas tran t_en when v(en)=mid rise=1
meas tran wake_edge when v(clk)=mid rise=6
meas tran bias_on when v(bias_en)=mid rise=1 td=50n
meas tran buffer_on when v(buf_en)=mid rise=1 td=50n
meas tran clamp_off when v(clamp)=mid fall=1 td=50n
meas tran code_open when v(sel_c0)=mid fall=1 td=50n
meas tran ready_on when v(ready)=mid rise=1 td=50n
let wake_ready_ns = (ready_on - t_en) / 1n
let bias_on_cycles = (bias_on - wake_edge) / period
let buf_on_cycles = (buffer_on - wake_edge) / period
let clamp_off_cycles = (clamp_off - wake_edge) / period
let apply_cycles = (code_open - wake_edge) / period
let ready_cycles = (ready_on - wake_edge) / period

* power-down, from the edge that sees EN low (605 ns)
meas tran pd_edge when v(clk)=mid rise=61
meas tran ready_off when v(ready)=mid fall=1 td=400n
meas tran clamp_on when v(clamp)=mid rise=1 td=600n
meas tran buffer_off when v(buf_en)=mid fall=1 td=600n
meas tran bias_off when v(bias_en)=mid fall=1 td=600n
meas tran zero_open when v(sel_c2)=mid fall=1 td=600n
let pd_ready_cycles = (ready_off - pd_edge) / period
let pd_zero_cycles = (zero_open - pd_edge) / period
let pd_clamp_cycles = (clamp_on - pd_edge) / period
let pd_buf_cycles = (buffer_off - pd_edge) / period
let pd_bias_cycles = (bias_off - pd_edge) / period

* load of code 37 after READY, at the 505 ns edge
meas tran load_edge when v(clk)=mid rise=51
meas tran load_open when v(sel_c8)=mid fall=1 td=400n
let load_cycles = (load_open - load_edge) / period

let sequence_errors = abs(bias_on_cycles) gt 0.5
let sequence_errors = sequence_errors + (abs(buf_on_cycles - 8) gt 0.5)
let sequence_errors = sequence_errors + (abs(clamp_off_cycles - 18) gt 0.5)
let sequence_errors = sequence_errors + (abs(apply_cycles - 19) gt 0.5)
let sequence_errors = sequence_errors + (abs(ready_cycles - 34) gt 0.5)
let sequence_errors = sequence_errors + (abs(pd_ready_cycles) gt 0.5)
let sequence_errors = sequence_errors + (abs(pd_zero_cycles) gt 0.5)
let sequence_errors = sequence_errors + (abs(pd_clamp_cycles - 8) gt 0.5)
let sequence_errors = sequence_errors + (abs(pd_buf_cycles - 9) gt 0.5)
let sequence_errors = sequence_errors + (abs(pd_bias_cycles - 10) gt 0.5)
let sequence_errors = sequence_errors + (abs(load_cycles) gt 0.5)

* break-before-make: 0 to 128, 128 to 37, 37 to 0
meas tran c0_open when v(sel_c0)=mid fall=1 td=50n
meas tran c1_open when v(sel_c1)=mid fall=1 td=50n
meas tran c8_close when v(sel_c8)=mid rise=1 td=50n
meas tran c9_close when v(sel_c9)=mid rise=1 td=50n
let last_open = (c0_open + c1_open + abs(c0_open - c1_open)) / 2
let first_close = (c8_close + c9_close - abs(c8_close - c9_close)) / 2
let bbm_wake_ns = (first_close - last_open) / 1n

meas tran c8_open when v(sel_c8)=mid fall=1 td=400n
meas tran c9_open when v(sel_c9)=mid fall=1 td=400n
meas tran f0_open when v(sel_f0)=mid fall=1 td=400n
meas tran c2_close when v(sel_c2)=mid rise=1 td=400n
meas tran c3_close when v(sel_c3)=mid rise=1 td=400n
meas tran f5_close when v(sel_f5)=mid rise=1 td=400n
let last_open = (c8_open + c9_open + abs(c8_open - c9_open)) / 2
let last_open = (last_open + f0_open + abs(last_open - f0_open)) / 2
let first_close = (c2_close + c3_close - abs(c2_close - c3_close)) / 2
let first_close = (first_close + f5_close - abs(first_close - f5_close)) / 2
let bbm_load_ns = (first_close - last_open) / 1n

meas tran c2_open when v(sel_c2)=mid fall=1 td=600n
meas tran c3_open when v(sel_c3)=mid fall=1 td=600n
meas tran f5_open when v(sel_f5)=mid fall=1 td=600n
meas tran c0_close when v(sel_c0)=mid rise=1 td=600n
meas tran c1_close when v(sel_c1)=mid rise=1 td=600n
meas tran f0_close when v(sel_f0)=mid rise=1 td=600n
let last_open = (c2_open + c3_open + abs(c2_open - c3_open)) / 2
let last_open = (last_open + f5_open + abs(last_open - f5_open)) / 2
let first_close = (c0_close + c1_close - abs(c0_close - c1_close)) / 2
let first_close = (first_close + f0_close - abs(first_close - f0_close)) / 2
let bbm_pdown_ns = (first_close - last_open) / 1n

* Code zero closes on the first falling edge after reset (20 ns), never before.
meas tran reset_close when v(sel_c0)=mid rise=1
let reset_close_ns = reset_close / 1n

let bbm_errors = (bbm_wake_ns lt 4) + (bbm_load_ns lt 4) + (bbm_pdown_ns lt 4)
let bbm_errors = bbm_errors + (abs(reset_close_ns - 20) gt 1)

* enables that no code of this run selects
let stray_enables = 0
foreach node sel_c5 sel_c6 sel_c7 sel_c10 sel_c11 sel_c12 sel_c13 sel_c14 sel_f1 sel_f2 sel_f3 sel_f4 sel_f6 sel_f7 sel_f8 sel_f9 sel_f10 sel_f11 sel_f12 sel_f13 sel_f14 sel_f15
  let peak = vecmax(v($node))
  if peak gt mid
    let stray_enables = stray_enables + 1
  end
end

* Enable edges in Off: after the first close from reset until EN is seen (25 to 55 ns), and
* from bias off until the end (706 to 1000 ns), with a LOAD at 805 ns that must only store.
let off_edges = 0
foreach node sel_c0 sel_c1 sel_c2 sel_c3 sel_c4 sel_c5 sel_c6 sel_c7 sel_c8 sel_c9 sel_c10 sel_c11 sel_c12 sel_c13 sel_c14 sel_c15 sel_c16 sel_f0 sel_f1 sel_f2 sel_f3 sel_f4 sel_f5 sel_f6 sel_f7 sel_f8 sel_f9 sel_f10 sel_f11 sel_f12 sel_f13 sel_f14 sel_f15
  let high = v($node) gt mid
  let first = high[floor(25n / step), floor(55n / step)]
  let last = high[floor(706n / step), length(high) - 1]
  let off_edges = off_edges + mean(abs(first[1, length(first) - 1] - first[0, length(first) - 2])) * (length(first) - 1)
  let off_edges = off_edges + mean(abs(last[1, length(last) - 1] - last[0, length(last) - 2])) * (length(last) - 1)
end

* Every edge that changes the segment must hold every tap open until the next rising edge,
* half a cycle after the new end switches close. Such an edge leaves all end-switch enables
* low until the falling edge after it.
let segment_edges = 0
let tap_misses = 0
let edge = 1
while edge lt 99
  let at = 5.05n + edge * period
  let before = floor((at - 0.5n) / step)
  let during = floor((at + 4n) / step)
  let changed = 0
  foreach node sel_c0 sel_c1 sel_c2 sel_c3 sel_c4 sel_c5 sel_c6 sel_c7 sel_c8 sel_c9 sel_c10 sel_c11 sel_c12 sel_c13 sel_c14 sel_c15 sel_c16
    if v($node)[before] gt mid
      if v($node)[during] lt mid
        let changed = 1
      end
    end
  end
  if changed gt 0
    let segment_edges = segment_edges + 1
    let open_from = floor((at + 0.8n) / step)
    let open_to = floor((at + 9.5n) / step)
    let missed = 0
    foreach node sel_f0 sel_f1 sel_f2 sel_f3 sel_f4 sel_f5 sel_f6 sel_f7 sel_f8 sel_f9 sel_f10 sel_f11 sel_f12 sel_f13 sel_f14 sel_f15
      if vecmax(v($node)[open_from, open_to]) gt mid
        let missed = 1
      end
    end
    let tap_misses = tap_misses + missed
  end
  let edge = edge + 1
end

* Seven edges change the segment: 245, 505, 525, 545, 555, 575 and 605 ns. A count that
* differs is a miss too, so the row cannot pass on edges that were never seen.
let tap_misses = tap_misses + abs(segment_edges - 7)

print wake_ready_ns bias_on_cycles buf_on_cycles clamp_off_cycles apply_cycles ready_cycles
print pd_ready_cycles pd_zero_cycles pd_clamp_cycles pd_buf_cycles pd_bias_cycles load_cycles
print bbm_wake_ns bbm_load_ns bbm_pdown_ns reset_close_ns segment_edges
print sequence_errors bbm_errors stray_enables off_edges tap_misses
.endc
.end
