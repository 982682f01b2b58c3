Abemux bias settling after power-down release

* Bench reference
.include ../reference.spice
xreference ibias avdd bench_reference

* Supplies, en rises at 10 ns, the level shifter output with it
vvdd vdd 0 {vdd}
vavdd avdd 0 {avdd}
ven en 0 pwl(0 0 10n 0 10.1n {vdd})
ven_h en_h 0 pwl(0 1.9 10n 1.9 10.1n {avdd})

xbias ibias en en_h vbp vbpc vbn avdd vdd 0 abemux_bias
.include spice/abemux_core.spice

* Whole core as the load, both paths off
vsrc_off src_off 0 {avdd}
vsink sink 0 0
vshunt shunt 0 {vdd}
vdis discharge 0 {vdd}
vinp inp 0 0.45
vinn inn 0 0.45
xcore inp inn inp inn outp outn src_off sink shunt discharge src_off sink shunt discharge
+ vbp vbpc vbn_a vbn_b avdd 0 abemux_core

* Sink gate lines as drawn in abemux_analog
xline_a vbn vbn_a 0 rppd w=0.5u l=9.5u
xline_b vbn vbn_b 0 rppd w=0.5u l=9.5u
cload_p outp 0 1p
cload_n outn 0 1p

.control
save v(vbp) v(vbpc) v(vbn) v(vbn_a) v(avdd) v(vdd) i(vavdd) i(vvdd)
tran 20p 200n
meas tran vbn_end find v(vbn) at=200n
meas tran vbn_a_end find v(vbn_a) at=200n
meas tran vbp_end find v(vbp) at=200n
meas tran vbpc_end find v(vbpc) at=200n

* Errors as a share of each line's final distance from its rail
let vbn_err = abs(v(vbn) - vbn_end) / vbn_end
let vbn_a_err = abs(v(vbn_a) - vbn_a_end) / vbn_a_end
let vbp_err = abs(v(vbp) - vbp_end) / (v(avdd) - vbp_end)
let vbpc_err = abs(v(vbpc) - vbpc_end) / (v(avdd) - vbpc_end)
meas tran vbn_done when vbn_err=0.01 cross=last
meas tran vbn_a_done when vbn_a_err=0.01 cross=last
meas tran vbp_done when vbp_err=0.01 cross=last
meas tran vbpc_done when vbpc_err=0.01 cross=last
let vbn_ns = (vbn_done - 10n) * 1e9
let vbn_a_ns = (vbn_a_done - 10n) * 1e9
let vbp_ns = (vbp_done - 10n) * 1e9
let vbpc_ns = (vbpc_done - 10n) * 1e9
echo "vbn_settle_ns = $&vbn_ns"
echo "vbn_a_settle_ns = $&vbn_a_ns"
echo "vbp_settle_ns = $&vbp_ns"
echo "vbpc_settle_ns = $&vbpc_ns"

* Settled power of the bias on both rails, the core being off
meas tran iavdd_end avg i(vavdd) from=180n to=200n
meas tran ivdd_end avg i(vvdd) from=180n to=200n
meas tran avdd_end find v(avdd) at=200n
meas tran vdd_end find v(vdd) at=200n
let power_mw = -1e3 * (avdd_end * iavdd_end + vdd_end * ivdd_end)
echo "power_mw = $&power_mw"
.endc
.end
