* Rail and links of one bit pair

* These lines are included at the top level of a testbench. They load
* FSOURCE with the first two rail segments of the macro and the four links of
* bits 0 and 1, on the nodes FN_L0, FN_R0, FN_L1 and FN_R1.

* rail to the pair
xsegment_0 FSOURCE RAIL0 Rparasitic R=0.05
xsegment_1 RAIL0 RAIL1 Rparasitic R=0.1
xcap_0 RAIL0 0 cparasitic c=8f
xcap_1 RAIL1 0 cparasitic c=8f

* links
xlink_l0 RAIL0 FN_L0 0 efuse_model
xlink_r0 RAIL0 FN_R0 0 efuse_model
xlink_l1 RAIL1 FN_L1 0 efuse_model
xlink_r1 RAIL1 FN_R1 0 efuse_model
