* reference, clock and reset through their source impedances
.param period=10n
.csparam period={period}
vreference reference 0 0.3
rreference reference vref 10k
vclock clock 0 pulse(0 {vdd} {clock_delay} 100p 100p {period/2-100p} {period})
rclock clock clk 50
