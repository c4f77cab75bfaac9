# pi: phases measured on the previous code

In the first full sweeps the odd codes (stepped down by 6) read 20 to 25 ps later than their even neighbours (stepped up by 6), which is twice a 6-code step. The clk edge measured at the end of a two-period hold could still come from the previous code, because the code is retimed up to a period after it arrives and a blended edge takes about 60 ps to reach clk. The hold was raised to three periods and the measurement window was moved half a period past the end of the hold.
