* target structure for cells/driver.spice (sizes from design/driver.toml)
.subckt driver_reference VCC VSS EN ENB IREF
xq_diode VBE VBE VSS VSS npn13G2 Nx=1
xq_ptat PG VBE EMB VSS npn13G2 Nx=8
xr_ptat_1 EMB EMB_1 VSS rsil w=0.5u l=18u
xr_ptat_2 EMB_1 EMB_2 VSS rsil w=0.5u l=18u
xr_ptat_3 EMB_2 EMB_3 VSS rsil w=0.5u l=18u
xr_ptat_4 EMB_3 VSS VSS rsil w=0.5u l=18u
xm_source VBE PG VCC VCC sg13_lv_pmos w=20u l=1u ng=4
xm_diode PG PG VCC VCC sg13_lv_pmos w=20u l=1u ng=4
xm_mirror IREF PG VCC VCC sg13_lv_pmos w=100u l=1u ng=20
xm_sense_source SENSE PG VCC VCC sg13_lv_pmos w=2.5u l=1u ng=1
xm_sense_diode SENSE SENSE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xm_sense START SENSE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm_pullup START ENB VCC VCC sg13_lv_pmos w=0.3u l=8u ng=1
xm_clear START ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xm_start PG START VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xm_reference_off PG EN VCC VCC sg13_lv_pmos w=1u l=0.13u ng=1
.ends driver_reference

.subckt driver VCC VSS RFIN RFOUT EN
xq1_1 RFOUT QB VSS VSS npn13G2 Nx=10
xq1_2 RFOUT QB VSS VSS npn13G2 Nx=10
xr_series BASE QB VSS rppd w=4u l=0.5u
xc_in RFIN BASE cap_cmim w=60u l=60u
xr_feedback RFOUT FB VSS rppd w=2u l=4u
xc_feedback FB BASE cap_cmim w=100u l=100u
xr_ballast REF BASE VSS rppd w=2u l=0.8u
xq_ref REF QREF VSS VSS npn13G2 Nx=1
xr_ref_base REF QREF VSS rppd w=0.5u l=8u
xc_ref REF VSS cap_cmim w=60u l=60u
xreference VCC VSS EN ENB REF driver_reference
xm_inverter_p ENB EN VCC VCC sg13_lv_pmos w=1u l=0.13u ng=1
xm_inverter_n ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xm_base_off BASE ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
.ends driver
