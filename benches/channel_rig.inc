.include ../circuits/carmix.spice
.include channel_sources.inc

xdut vdd 0 rfp rfn clkp clkn range outip outin outqp outqn carmix lg_v={lgv} lg_i={lgi} lg_cm={lgcm}

* cml clock behind 50 ohm
* The clock sits at the duty and offset limits of the clock port, 51 % and +10 mV for clock_sign=1 and 49 % and
* -10 mV for clock_sign=-1, and starts high so that the operating point parks the ring.
vclkp clkps 0 pulse({1.5+clk_offset/2} {1.1+clk_offset/2} {clk_delay} 50p 50p {(1-clk_duty)*tclk-50p} {tclk})
vclkn clkns 0 pulse({1.1-clk_offset/2} {1.5-clk_offset/2} {clk_delay} 50p 50p {(1-clk_duty)*tclk-50p} {tclk})
rclkp clkps clkp 50
rclkn clkns clkn 50

