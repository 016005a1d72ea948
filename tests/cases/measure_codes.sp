* Ideal plate pulses against a 1.65 V low level and a 3.3 V high level, each
* from 1 ns to 2 ns, at a share just under and just over each code's bound
* IDLE_*: 0.49 and 0.51 of the low level (the idle bound, half of it)
* LOW_*: 0.89 and 0.91 of the low level (the low code's floor)
* MID_*: 0.49 and 0.51 of the sum of both levels (the low code's ceiling)
* HIGH_*: 0.89 and 0.91 of the high level (the high code's floor)
vsup SUP 0 1.65
vsup2 SUP2 0 3.3
vidle_under IDLE_UNDER 0 pwl(0 0 1n 0 1.05n 0.8085 2n 0.8085 2.05n 0)
vidle_over IDLE_OVER 0 pwl(0 0 1n 0 1.05n 0.8415 2n 0.8415 2.05n 0)
vlow_under LOW_UNDER 0 pwl(0 0 1n 0 1.05n 1.4685 2n 1.4685 2.05n 0)
vlow_over LOW_OVER 0 pwl(0 0 1n 0 1.05n 1.5015 2n 1.5015 2.05n 0)
vmid_under MID_UNDER 0 pwl(0 0 1n 0 1.05n 2.4255 2n 2.4255 2.05n 0)
vmid_over MID_OVER 0 pwl(0 0 1n 0 1.05n 2.5245 2n 2.5245 2.05n 0)
vhigh_under HIGH_UNDER 0 pwl(0 0 1n 0 1.05n 2.937 2n 2.937 2.05n 0)
vhigh_over HIGH_OVER 0 pwl(0 0 1n 0 1.05n 3.003 2n 3.003 2.05n 0)
