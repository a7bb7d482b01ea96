cap array transfer from ideal sources

* STEPS
* Step k lasts 4 ns and starts with TOP held at VSS by the reset switch and every bottom plate at VSS.
* The switch opens at 1.0 ns, the bottom plates of rows 0 to k - 1 rise at 1.5 ns, TOP is sampled at
* 3.4 ns, the switch closes at 3.6 ns and the plates fall at 3.7 ns. The switch closes before the
* plates fall, so every step starts from the same empty TOP.
.param period = 4n
vreset reset 0 pulse(1 0 1n 50p 50p 2.5n {period})
sreset top 0 reset 0 reset_switch
.model reset_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* ROWS
* Row i is driven in every step from k = i + 1 on, so one periodic source per row starts there.
v0 r0 0 pulse(0 {vdd} {1 * period + 1.5n} 0.1n 0.1n 2.1n {period})
v1 r1 0 pulse(0 {vdd} {2 * period + 1.5n} 0.1n 0.1n 2.1n {period})
v2 r2 0 pulse(0 {vdd} {3 * period + 1.5n} 0.1n 0.1n 2.1n {period})
v3 r3 0 pulse(0 {vdd} {4 * period + 1.5n} 0.1n 0.1n 2.1n {period})
v4 r4 0 pulse(0 {vdd} {5 * period + 1.5n} 0.1n 0.1n 2.1n {period})
v5 r5 0 pulse(0 {vdd} {6 * period + 1.5n} 0.1n 0.1n 2.1n {period})
v6 r6 0 pulse(0 {vdd} {7 * period + 1.5n} 0.1n 0.1n 2.1n {period})
v7 r7 0 pulse(0 {vdd} {8 * period + 1.5n} 0.1n 0.1n 2.1n {period})
v8 r8 0 pulse(0 {vdd} {9 * period + 1.5n} 0.1n 0.1n 2.1n {period})
v9 r9 0 pulse(0 {vdd} {10 * period + 1.5n} 0.1n 0.1n 2.1n {period})
v10 r10 0 pulse(0 {vdd} {11 * period + 1.5n} 0.1n 0.1n 2.1n {period})
v11 r11 0 pulse(0 {vdd} {12 * period + 1.5n} 0.1n 0.1n 2.1n {period})
v12 r12 0 pulse(0 {vdd} {13 * period + 1.5n} 0.1n 0.1n 2.1n {period})
v13 r13 0 pulse(0 {vdd} {14 * period + 1.5n} 0.1n 0.1n 2.1n {period})
v14 r14 0 pulse(0 {vdd} {15 * period + 1.5n} 0.1n 0.1n 2.1n {period})
v15 r15 0 pulse(0 {vdd} {16 * period + 1.5n} 0.1n 0.1n 2.1n {period})

* REF, its bottom plates and VSS stay at VSS.
xdut top 0
+ r0 0 r1 0 r2 0 r3 0 r4 0 r5 0 r6 0 r7 0
+ r8 0 r9 0 r10 0 r11 0 r12 0 r13 0 r14 0 r15 0
+ 0 cap_array

* Control commands take no parameters, so the step times stand below as numbers. The waveform is
* put on a 10 ps grid, so that each sample is one point of it.
.control
tran 10p 68n 0 10p
linearize v(top)
let k = 0
while k <= 16
  let sample_mv = 1000 * v(top)[floor((k * 4n + 3.4n) / 10p + 0.5)]
  echo "v_top_{$&k}_mv = $&sample_mv"
  let k = k + 1
end
.endc
.end
