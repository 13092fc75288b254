* madbulkref: top level of the sub-1 V bandgap reference macro
.subckt madbulkref VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
Xcore VDD VSS VG N1 N2 VREF TG0 TG1 TG2 TG3 TG4 mbr_core
Xamp VDD VSS VG N1 N2 VS VBP mbr_amp
Xbulk VDD VSS VG VS VBP mbr_bulkbias
Xstart VDD VSS VG N1 mbr_startup
Xout VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TG0 TG1 TG2 TG3 TG4 mbr_out

* estimated wire loads between the blocks, until the top level is drawn
* About 0.1 fF/um of Metal2 over each net's expected run in a 0.03 mm2 macro. N1 and N2
* run inside the drawn core, whose extraction carries them.
Cw_vg VG VSS 30f
Cw_vs VS VSS 10f
Cw_vbp VBP VSS 10f
Cw_vref VREF VSS 20f

* the pair's n-well to the substrate
* Neither the MOS model nor the extraction has this junction. Its area and edge are the
* drawn well's, which make extract checks against the amplifier's GDS.
XDwell_VBP VBP VSS ddnwpsub ab=1.535e-09 pb=0.0002544
.ends madbulkref
