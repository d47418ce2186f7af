* chop clock for the chopped benches: 1 MHz, 1 ns edges, 50% duty, low at t = 0
* The points on the flat parts after each edge are breakpoints only: each one caps the
* time step at a tenth of the gap to the next, so the steps stay short while chop_ctrl's
* kit flip-flops switch (with long steps they can miss a transition and PH stalls).
.subckt chop_clock out params: amp=1
Vclk out 0 pwl(0 0 1n {amp} 1.2n {amp} 1.5n {amp} 2n {amp} 3n {amp} 5n {amp} 9n {amp} 17n {amp}
+ 500n {amp} 501n 0 501.2n 0 501.5n 0 502n 0 503n 0 505n 0 509n 0 517n 0 1u 0) r=0
.ends chop_clock
