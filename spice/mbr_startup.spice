* mbr_startup: first cut. Senses VREF; while VREF is low, S is high and the
* injector pulls VG down, turning M1 to M3 on.
.subckt mbr_startup VDD VSS VG VREF
XMpu S VSS VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1
XMsn S VREF VSS VSS sg13_lv_nmos w=0.3u l=20u ng=1
XMinj VG S VSS VSS sg13_lv_nmos w=0.3u l=20u ng=1
.ends mbr_startup
