* forced code, bit i of code is floor(code/2^i) mod 2
.param code=0
vcode0 code_level0 0 {vdd*(code-2*floor(code/2))}
vcode1 code_level1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code_level2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code_level3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 code_level4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vcode5 code_level5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vcode6 code_level6 0 {vdd*(floor(code/64)-2*floor(code/128))}
rcode0 code_level0 code_in0 1k
rcode1 code_level1 code_in1 1k
rcode2 code_level2 code_in2 1k
rcode3 code_level3 code_in3 1k
rcode4 code_level4 code_in4 1k
rcode5 code_level5 code_in5 1k
rcode6 code_level6 code_in6 1k
