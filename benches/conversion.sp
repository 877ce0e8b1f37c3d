hackle-therm conversion: wake-up, reset and 256 counted cycles from start
.include spice/hackle_therm.sp
.include benches/include/macro.sp
.csparam vddc={vdd}
.csparam vddlc={vddl}

.control
set num_threads=1
save v(xtop.na) v(xtop.nb) v(xtop.rst_h) v(xtop.swap_h) v(xtop.pd_h) v(xtop.xcore.vo) v(xtop.vcm)
+ v(bs) v(done) v(result0) v(result1) v(result2) v(result3) v(result4) v(result5) v(result6)
+ v(result7) v(result8) v(result9) v(result10) v(result11) i(vvdda) v(vdda)
* Steps of at most 10 ns: the logic edges set the step elsewhere (Design failures, "Record CPU:
* the clock pin buffer and a 10 ns step limit").
tran 2n 285u 0 10n
let cycles = 256
set record = main
echo > samples.txt
.include benches/include/samples.ctl
.endc
.end
