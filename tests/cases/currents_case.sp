* Small core for the current table: one stage, a feed and a mirror PMOS
.include currents_case_stage.sp

.subckt core col sup emit bias vcc vss
xs1 col sup emit bias vss stage
xfeed vcc sup vss rppd w=20u l=0.5u
xmp bias gate vcc vcc sg13_lv_pmos w=10u l=1u ng=2
xmn gate bias vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xc vcc vss cap_cmim w=10u l=10u
.ends core
