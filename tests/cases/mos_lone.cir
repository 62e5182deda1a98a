lone MOS device at tt: operating point and terminal admittances, for its small-signal equivalent
* the kit's tt models at 27 C, as signoff's header loads them
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include PDK/parameters_fet_tt.spice
.include PDK/parameters_res_nom.spice
.include PDK/parameters_cap_nom.spice
.include PDK/models_global.spice
.include PDK/models_fet.spice
.temp 27

* terminal sources; the device line below is replaced by the test
vd d 0 VD
vg g 0 VG
vs s 0 VS
vb b 0 VB
DEVICE

.control
set num_threads=1
op
PROBES
write mos_lone_op.raw i(vd) i(vg) i(vs) i(vb) PROBE_VECTORS
* terminal currents at 1 GHz with one terminal driven at a time
foreach term vd vg vs vb
  alter $term acmag = 1
  ac lin 1 1g 1g
  write mos_lone_{$term}.raw i(vd) i(vg) i(vs) i(vb)
  alter $term acmag = 0
end
.endc
.end
