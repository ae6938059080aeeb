* reset low for the first two clock cycles
vreset reset 0 pwl(0 0 {clock_delay+2*period} 0 {clock_delay+2*period+100p} {vdd})
rreset reset rst_n 1k
