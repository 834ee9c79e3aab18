*==============================================================================
* harness.sp  Supply, clock, reset and reference of the CIRF benches
*==============================================================================

* supply, 1 us ramp from 0 V
Vsup   vdd  0  PWL(0 0 1u {vdd})

* reference, 400 mV about vcm from the driving stage
Brefp  refp_drive 0  V = V(vcm) + 0.2
Brefn  refn_drive 0  V = V(vcm) - 0.2
Rrefp  refp_drive refp  1k
Rrefn  refn_drive refn  1k

* The 10 MHz clock runs for 95 periods from ten periods before the reset
* release, so it covers the 80 cycles allowed for the search. The clock is
* gated outside the calibration, which also spares the simulator its edges.
Vclk   clk_drive 0  PULSE(0 {vdd} 5.05u 1n 1n 49n 100n 95)
Rclk   clk_drive clk  1k
Cclk   clk 0  5f

* reset released 5 us after the ramp, off the clock edges
Vrst   rst_drive 0  PWL(0 0 6.02u 0 6.021u {vdd})
Rrst   rst_drive rst_n  1k
Crst   rst_n 0  5f
