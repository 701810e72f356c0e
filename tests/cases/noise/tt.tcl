# dsm_frontend noise at tt, 1.2 V, 27 C, written by arrtune noise
set noise(netlist) build/netlist/dsm_frontend.spice
set noise(corner.name) tt
set noise(corner.process) tt
set noise(corner.vdd) 1.2
set noise(corner.temp) 27
set noise(white_p1_v) 0.000156957
set noise(white_p2_v) 0.000208787
set noise(white_v) 0.000261204
set noise(flicker_k_v2) 2.63926e-12
set noise(white_inband_uv) 23.0874
set noise(flicker_uv) 6.30158
set noise(input_noise_uv) 23.9319
