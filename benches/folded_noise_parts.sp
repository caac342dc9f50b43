* folded_noise_parts   Input-referred noise of folded_amp's devices at 10 kHz
* -----------------------------------------------------------------------------
* The follower of the noise bench, with one .noise run at 10 kHz that keeps
* each device's contributions. Each of M1 to M4, M11 and M12 prints its
* flicker and its channel thermal noise, referred to INP through the
* follower's gain. The device vectors exist only in the schematic netlist,
* so the bench runs with signoff sim --schematic, and no row reads it.

Xamp     vdd  0  inp  loop_return  loop_drive  ibias  folded_amp

Vsupply  vdd  0      dc {vdd}
Ibias    vdd  ibias  dc 5u
Vinp     inp  0      dc 0.40 ac 1
Cload    loop_drive  0  2p

.include loop_probe.inc

* ---- Contributions at 10 kHz -----------------------------------------------

.control
noise v(loop_drive) vinp lin 1 10k 10k 1
setplot noise1
let vn_nv = inoise_spectrum * 1e9
echo "vn_nv = $&vn_nv"
* The contributions are output noise, so the follower's gain refers them
* to INP. Their names hold dots, so they are quoted.
let follower_gain = onoise_spectrum / inoise_spectrum
let noise_m1_flicker_nv   = "onoise.m.xamp.xm1.msky130_fd_pr__pfet_01v8.1overf" / follower_gain * 1e9
let noise_m1_thermal_nv   = "onoise.m.xamp.xm1.msky130_fd_pr__pfet_01v8.id" / follower_gain * 1e9
let noise_m2_flicker_nv   = "onoise.m.xamp.xm2.msky130_fd_pr__pfet_01v8.1overf" / follower_gain * 1e9
let noise_m2_thermal_nv   = "onoise.m.xamp.xm2.msky130_fd_pr__pfet_01v8.id" / follower_gain * 1e9
let noise_m3_flicker_nv   = "onoise.m.xamp.xm3.msky130_fd_pr__nfet_01v8.1overf" / follower_gain * 1e9
let noise_m3_thermal_nv   = "onoise.m.xamp.xm3.msky130_fd_pr__nfet_01v8.id" / follower_gain * 1e9
let noise_m4_flicker_nv   = "onoise.m.xamp.xm4.msky130_fd_pr__nfet_01v8.1overf" / follower_gain * 1e9
let noise_m4_thermal_nv   = "onoise.m.xamp.xm4.msky130_fd_pr__nfet_01v8.id" / follower_gain * 1e9
let noise_m11_flicker_nv  = "onoise.m.xamp.xm11.msky130_fd_pr__pfet_01v8.1overf" / follower_gain * 1e9
let noise_m11_thermal_nv  = "onoise.m.xamp.xm11.msky130_fd_pr__pfet_01v8.id" / follower_gain * 1e9
let noise_m12_flicker_nv  = "onoise.m.xamp.xm12.msky130_fd_pr__pfet_01v8.1overf" / follower_gain * 1e9
let noise_m12_thermal_nv  = "onoise.m.xamp.xm12.msky130_fd_pr__pfet_01v8.id" / follower_gain * 1e9
echo "noise_m1_flicker_nv = $&noise_m1_flicker_nv"
echo "noise_m1_thermal_nv = $&noise_m1_thermal_nv"
echo "noise_m2_flicker_nv = $&noise_m2_flicker_nv"
echo "noise_m2_thermal_nv = $&noise_m2_thermal_nv"
echo "noise_m3_flicker_nv = $&noise_m3_flicker_nv"
echo "noise_m3_thermal_nv = $&noise_m3_thermal_nv"
echo "noise_m4_flicker_nv = $&noise_m4_flicker_nv"
echo "noise_m4_thermal_nv = $&noise_m4_thermal_nv"
echo "noise_m11_flicker_nv = $&noise_m11_flicker_nv"
echo "noise_m11_thermal_nv = $&noise_m11_thermal_nv"
echo "noise_m12_flicker_nv = $&noise_m12_flicker_nv"
echo "noise_m12_thermal_nv = $&noise_m12_thermal_nv"
.endc

.end
