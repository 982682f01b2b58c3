Sequencer on kit cells: wake with sel high, select a, ten idle cycles, b, power-down during a changeover, zero
.include $ROOT/build/rtl/abemux_sequencer.spice

* Supplies: the sequencer's own, and one for the bench's drivers and loads
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vbench vdd_bench 0 {vdd}

* Stimulus through kit buffers, 100 ps edges
* Rising clock edges at 5 ns and every 10 ns after. rst falls at 32.3 ns, rises at 408.2 ns, falls at 452.6 ns.
* sel starts high, falls at 123.7 ns, rises at 281.1 ns, falls again at 371.3 ns and rises in zero at 631.7 ns.
* zero rises at 541.3 ns and falls at 651.1 ns.
Vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Vrst rst_source 0 pwl(0 {vdd} 32.3n {vdd} 32.4n 0 408.2n 0 408.3n {vdd} 452.6n {vdd} 452.7n 0)
Vsel sel_source 0 pwl(0 {vdd} 123.7n {vdd} 123.8n 0 281.1n 0 281.2n {vdd} 371.3n {vdd} 371.4n 0 631.7n 0 631.8n {vdd})
Vzero zero_source 0 pwl(0 0 541.3n 0 541.4n {vdd} 651.1n {vdd} 651.2n 0)
Xclk_driver clk clk_source vdd_bench vss sg13g2_buf_2
Xrst_driver rst rst_source vdd_bench vss sg13g2_buf_1
Xsel_driver sel sel_source vdd_bench vss sg13g2_buf_1
Xzero_driver zero zero_source vdd_bench vss sg13g2_buf_1
Cclk clk vss 10f ; wire estimate
Crst rst vss 5f ; wire estimate
Csel sel vss 5f ; wire estimate
Czero zero vss 5f ; wire estimate

* Sequencer
Xdut clk rst sel zero src_en_a sink_en_a shunt_a src_en_b sink_en_b shunt_b zero_en ready vdd vss abemux_sequencer

* Loads: one clamp input of the power gate and its wire on each output
Xload_src_a load_src_a src_en_a vdd_bench vss sg13g2_inv_1
Xload_sink_a load_sink_a sink_en_a vdd_bench vss sg13g2_inv_1
Xload_shunt_a load_shunt_a shunt_a vdd_bench vss sg13g2_inv_1
Xload_src_b load_src_b src_en_b vdd_bench vss sg13g2_inv_1
Xload_sink_b load_sink_b sink_en_b vdd_bench vss sg13g2_inv_1
Xload_shunt_b load_shunt_b shunt_b vdd_bench vss sg13g2_inv_1
Xload_zero_en load_zero_en zero_en vdd_bench vss sg13g2_inv_1
Xload_ready load_ready ready vdd_bench vss sg13g2_inv_1
Csrc_en_a src_en_a vss 5f ; wire estimate
Csink_en_a sink_en_a vss 5f ; wire estimate
Cshunt_a shunt_a vss 5f ; wire estimate
Csrc_en_b src_en_b vss 5f ; wire estimate
Csink_en_b sink_en_b vss 5f ; wire estimate
Cshunt_b shunt_b vss 5f ; wire estimate
Czero_en zero_en vss 5f ; wire estimate
Cready ready vss 5f ; wire estimate

.control
save vdd clk rst sel zero src_en_a sink_en_a shunt_a src_en_b sink_en_b shunt_b zero_en ready i(Vvdd)
tran 50p 740n

* Checkpoints, 3 ns after a rising clock edge, 1 ns after a sel or zero edge or 2 ns after rst rises
* Columns: src_en_a sink_en_a shunt_a src_en_b sink_en_b shunt_b zero_en ready
compose check_ns      values 20   40   60   78   88   98   124.7 128  138  148  158  168  178  260  282.1 288  298  308  318  328  338  378  398  407  410.2 430  468  488  498  508  518  535 548  568  578  618  628  632.7 648  652.1 668  678  688  698  708  718  728
compose on_src_en_a   values 0    0    0    0    0    0    0     0    0    0    1    1    1    1    1     1    1    0    0    0    0    0    0    1    0     0    0    0    1    1    1    1 1    0    0    0    0    0     0    0     0    0    0    0    0    0    0
compose on_sink_en_a  values 0    0    0    0    0    0    0     0    0    0    0    1    1    1    1     1    1    0    0    0    0    0    0    0    0     0    0    0    0    1    1    1 1    0    0    0    0    0     0    0     0    0    0    0    0    0    0
compose on_shunt_a    values 1    1    1    1    1    1    1     1    1    1    0    0    0    0    0     0    0    0    1    1    1    1    1    0    1     1    1    1    0    0    0    0 0    0    1    1    1    1     1    1     1    1    1    1    1    1    1
compose on_src_en_b   values 0    0    0    1    1    1    1     1    1    0    0    0    0    0    0     0    0    0    1    1    1    1    0    0    0     0    0    0    0    0    0    0 0    0    0    0    0    0     0    0     0    0    1    1    1    1    1
compose on_sink_en_b  values 0    0    0    0    1    1    1     1    1    0    0    0    0    0    0     0    0    0    0    1    1    1    0    0    0     0    0    0    0    0    0    0 0    0    0    0    0    0     0    0     0    0    0    1    1    1    1
compose on_shunt_b    values 1    1    1    0    0    0    0     0    0    0    1    1    1    1    1     1    1    1    0    0    0    0    0    1    1     1    1    1    1    1    1    1 1    1    1    1    1    1     1    1     1    1    0    0    0    0    0
compose on_zero_en    values 0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    0    1    1    1    1     1    1     1    0    0    0    0    0    0
compose on_ready      values 0    0    0    0    0    1    0     0    0    0    0    0    1    1    0     0    0    0    0    0    1    0    0    0    0     0    0    0    0    0    1    1 0    0    0    0    1    1     1    0     0    0    0    0    0    1    1

let threshold = v(vdd)[0] / 2
let failures = 0
let checks = 0
let point = 0
let count = length(check_ns)
while point lt count
  let now_ns = check_ns[point]
  let before = time le now_ns * 1e-9
  let sample = mean(before) * length(before) - 1
  foreach node src_en_a sink_en_a shunt_a src_en_b sink_en_b shunt_b zero_en ready
    let level = v($node)[sample]
    let column = on_$node
    let expected = column[point]
    let high = level gt threshold
    if high ne expected
      echo "checkpoint failed: $node at $&now_ns ns is $&level V"
      let failures = failures + 1
    end
    let checks = checks + 1
  end
  let point = point + 1
end

* Invariants over the whole run
let both_sources = (v(src_en_a) gt threshold) * (v(src_en_b) gt threshold)
let sink_a_alone = (v(sink_en_a) gt threshold) * (v(src_en_a) lt threshold)
let sink_b_alone = (v(sink_en_b) gt threshold) * (v(src_en_b) lt threshold)
let a_during_wake = (v(src_en_a) gt threshold) * (time lt 100e-9)
let zero_with_source = (v(zero_en) gt threshold) * ((v(src_en_a) gt threshold) + (v(src_en_b) gt threshold))
foreach fault both_sources sink_a_alone sink_b_alone a_during_wake zero_with_source
  let seen = vecmax($fault)
  if seen gt 0.5
    echo "invariant failed: $fault"
    let failures = failures + 1
  end
  let checks = checks + 1
end

* A shunt and its source may overlap only for the clock-to-output skew of one edge, 0.2 ns in all.
* The gate driver's interlock takes the shunt down as soon as the source enable rises.
let overlap_a = (v(shunt_a) gt threshold) * (v(src_en_a) gt threshold)
let overlap_b = (v(shunt_b) gt threshold) * (v(src_en_b) gt threshold)
let overlap_a_ps = integ(overlap_a)[length(time) - 1] * 1e12
let overlap_b_ps = integ(overlap_b)[length(time) - 1] * 1e12
let shunt_overlap_ps = 0.5 * (overlap_a_ps + overlap_b_ps + abs(overlap_a_ps - overlap_b_ps))
if shunt_overlap_ps gt 200
  echo "invariant failed: shunt on with its source for $&shunt_overlap_ps ps"
  let failures = failures + 1
end
let checks = checks + 1

* Analog figures
meas tran rst_fall when v(rst)=$&threshold fall=1
meas tran src_b_rise when v(src_en_b)=$&threshold rise=1
meas tran ready_rise when v(ready)=$&threshold rise=1
meas tran sel_fall when v(sel)=$&threshold fall=1
meas tran ready_fall when v(ready)=$&threshold fall=1
meas tran clk_edge when v(clk)=$&threshold rise=16
meas tran src_a_rise when v(src_en_a)=$&threshold rise=1
meas tran rst_rise when v(rst)=$&threshold rise=1
meas tran shunt_a_reset when v(shunt_a)=$&threshold rise=1 td=400n
meas tran supply_current avg i(Vvdd) from=200n to=280n
meas tran src_a_fall when v(src_en_a)=$&threshold fall=1
meas tran shunt_a_rise when v(shunt_a)=$&threshold rise=1 td=200n
let wake_source_ns = (src_b_rise - rst_fall) * 1e9
let wake_ready_ns = (ready_rise - rst_fall) * 1e9
let ready_mask_ps = (ready_fall - sel_fall) * 1e12
let clock_to_source_ps = (src_a_rise - clk_edge) * 1e12
let reset_ps = (shunt_a_reset - rst_rise) * 1e12
let supply_uw = -supply_current * threshold * 2e6
let shunt_wait_ns = (shunt_a_rise - src_a_fall) * 1e9
echo "checks = $&checks"
echo "failures = $&failures"
echo "wake_source_ns = $&wake_source_ns"
echo "wake_ready_ns = $&wake_ready_ns"
echo "ready_mask_ps = $&ready_mask_ps"
echo "clock_to_source_ps = $&clock_to_source_ps"
echo "reset_ps = $&reset_ps"
echo "supply_uw = $&supply_uw"
echo "shunt_wait_ns = $&shunt_wait_ns"
echo "shunt_overlap_ps = $&shunt_overlap_ps"
.endc

.end
