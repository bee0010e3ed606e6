* Differential eFuse bit slice
.subckt bit_slice VDD VDD_SW VDDH VSS FN_L FN_R SEL_L SEL_R SAFE_H LOAD TEST REF_L REF_R SAE RST_N DEF DOUT

* program gate drive, left
xshift_l SEL_L SAFE_H SEL_H_L SEL_HB_L VDD VDDH VSS select_shifter
xdrv_lp PG_L SEL_HB_L VDDH VDDH sg13_hv_pmos w=4u l=0.5u      $ about 1 ns into the program gate
xdrv_ln PG_L SEL_HB_L VSS VSS sg13_hv_nmos w=2u l=0.6u

* program gate drive, right
xshift_r SEL_R SAFE_H SEL_H_R SEL_HB_R VDD VDDH VSS select_shifter
xdrv_rp PG_R SEL_HB_R VDDH VDDH sg13_hv_pmos w=4u l=0.5u
xdrv_rn PG_R SEL_HB_R VSS VSS sg13_hv_nmos w=2u l=0.6u

* program switches
xprog_l FN_L PG_L VSS VSS sg13_hv_nmos w=90u l=0.6u ng=18     $ 33 ohm at fs, 85 C
xprog_r FN_R PG_R VSS VSS sg13_hv_nmos w=90u l=0.6u ng=18

* Read clamps. The gate sits at VDD, so CL_L and CL_R stay a threshold
* below VDD while an unselected fuse node rises to VDDH.
xclamp_l CL_L VDD FN_L VSS sg13_hv_nmos w=4.5u l=0.45u        $ W/L 10, its channel loads the fuse node
xclamp_r CL_R VDD FN_R VSS sg13_hv_nmos w=4.5u l=0.45u

* loads, reference and sense
xload VDD VDD_SW VSS LOAD TEST REF_L REF_R BL_L BL_R CL_L CL_R load_ref
xsense VDD VDD_SW VSS BL_L BL_R SAE RST_N DEF DOUT sense_ff

* wire loads
xw_fn_l FN_L VSS cparasitic c=4f
xw_fn_r FN_R VSS cparasitic c=4f
xw_cl_l CL_L VSS cparasitic c=1f
xw_cl_r CL_R VSS cparasitic c=1f
xw_bl_l BL_L VSS cparasitic c=6f
xw_bl_r BL_R VSS cparasitic c=6f
xw_pg_l PG_L VSS cparasitic c=5f
xw_pg_r PG_R VSS cparasitic c=5f
.ends bit_slice
