* SCIRA driver settling: MSB bottom plate into the array
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/scira_cdac.spice
.include ../build/xschem/scira_driver.spice
.param vdd=1.8 vref=1.2

* supplies and reference
vdd vdd0 0 pwl(0 0 200n {vdd})
rdd vdd0 vdd 1
vref vref0 0 pwl(0 0 200n {vref})
rref vref0 vref 10

* logic edge through a kit cell
vd d0 0 pwl(0 0 300n 0 301n {vdd} 400n {vdd} 401n 0)
xbd d0 0 0 vdd vdd dmsb sky130_fd_sc_hd__buf_2

* array with its MSB driver and the rest held at VREF
xdac top b8 vref vref vref vref vref vref vref vref vref 0 scira_cdac
xdrv dmsb b8 vref 0 scira_driver m=8
ctop top 0 30f
* top plate tied to mid-scale; the MSB carries half of the array's weight
rtop top vhalf 100
vhalf vhalf 0 0.6

.control
set num_threads=1
option reltol=1e-5
tran 20p 700n
meas tran tedge when v(dmsb)={vdd/2} rise=1 from=250n
let tstop = tedge + 15n
meas tran v15 find v(b8) at=tstop
meas tran vlow find v(b8) at=390n
meas tran tback when v(dmsb)={vdd/2} fall=1 from=350n
let tstop = tback + 15n
meas tran vback find v(b8) at=tstop
meas tran vhigh find v(b8) at=690n

* top-plate error is the bottom-plate error times 256/512
let lsb = 2.4 / 1024 / 2
let err_fall = 0.5 * abs(v15 - vlow) / lsb
let err_rise = 0.5 * abs(vback - vhigh) / lsb
let settle_lsb = max(err_fall, err_rise)
echo "settle_lsb = $&settle_lsb"
.endc
.end
