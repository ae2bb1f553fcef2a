* 200 MHz clock from a pad, buffered as on chip
* A 50 ohm source straight into a few fF of buffer gate makes a sub-picosecond node on
* which the time step collapses; the pad capacitance and the kit driver are the chip's own.
* The driver has its own supply at vddd, so that the converter's power leaves it out.
* the includer sets clock_start, the first rising edge
Vclk clk_source 0 pulse(0 {vddd} {clock_start} 50p 50p 2.45n 5n)
Rclk clk_source clk_pad 50
Cclk_pad clk_pad 0 100f
Vclk_supply clk_supply 0 {vddd}
xclock_driver clk clk_pad clk_supply 0 sg13g2_buf_8
Cclk_wire clk 0 20f
