hackle-therm power-down: VDDA current with the bench clock running
.include spice/hackle_therm.sp
.include benches/include/macro.sp
* No start pulse within the run, so the control keeps the macro powered down.
.param start_at=1

.control
set num_threads=1
save i(vvdda) v(xtop.pd_h) v(xtop.clk_h)
* Steps of at most 10 ns: the logic edges set the step elsewhere (Design failures, "Record CPU:
* the clock pin buffer and a 10 ns step limit").
tran 2n 30u 0 10n
meas tran idda_avg avg i(vvdda) from=20u to=30u
meas tran clk_h_peak max v(xtop.clk_h) from=20u to=30u
let idda_na = -idda_avg * 1e9
echo "idda_na = $&idda_na"
.endc
.end
