* read_div held at one value for the whole run
Vdiv4 read_div4 0 {logic_high*bit(read_div, 4)}
Vdiv3 read_div3 0 {logic_high*bit(read_div, 3)}
Vdiv2 read_div2 0 {logic_high*bit(read_div, 2)}
Vdiv1 read_div1 0 {logic_high*bit(read_div, 1)}
Vdiv0 read_div0 0 {logic_high*bit(read_div, 0)}
