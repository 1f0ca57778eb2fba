* SCIRA whole-ADC record for scripts/adc_post.py
* The deck sets adc_stop in its own .control block ahead of this file.
.control
set num_threads=1
save v(inp_src) v(inn_src) v(tag) v(vddd) v(xdut.sample) v(xdut.clkc) v(dvalid) v(dmode) v(xdut.topp) v(xdut.topn) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
* A 10 ns step limit in place of the 1 ns print step: the codes stayed the same
* and the run took a quarter less time.
tran 1n $adc_stop 0 10n
linearize
let vin = v(inp_src) - v(inn_src)
set wr_singlescale
set wr_vecnames
wrdata adc.txt vin v(tag) v(vddd) v(xdut.sample) v(xdut.clkc) v(dvalid) v(dmode) v(xdut.topp) v(xdut.topn) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc
