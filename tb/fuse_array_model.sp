* Link models on the FSOURCE rail

* state 1 presets a blown link, rset is its blown resistance
.subckt fuse_array_model FSOURCE VSS
+ FN_L0 FN_L1 FN_L2 FN_L3 FN_L4 FN_L5 FN_L6 FN_L7 FN_L8 FN_L9 FN_L10 FN_L11 FN_L12 FN_L13 FN_L14 FN_L15
+ FN_R0 FN_R1 FN_R2 FN_R3 FN_R4 FN_R5 FN_R6 FN_R7 FN_R8 FN_R9 FN_R10 FN_R11 FN_R12 FN_R13 FN_R14 FN_R15
+ sl0=0 sl1=0 sl2=0 sl3=0 sl4=0 sl5=0 sl6=0 sl7=0 sl8=0 sl9=0 sl10=0 sl11=0 sl12=0 sl13=0 sl14=0 sl15=0
+ sr0=0 sr1=0 sr2=0 sr3=0 sr4=0 sr5=0 sr6=0 sr7=0 sr8=0 sr9=0 sr10=0 sr11=0 sr12=0 sr13=0 sr14=0 sr15=0
+ rl0=2k rl1=2k rl2=2k rl3=2k rl4=2k rl5=2k rl6=2k rl7=2k rl8=2k rl9=2k rl10=2k rl11=2k rl12=2k rl13=2k rl14=2k rl15=2k
+ rr0=2k rr1=2k rr2=2k rr3=2k rr4=2k rr5=2k rr6=2k rr7=2k rr8=2k rr9=2k rr10=2k rr11=2k rr12=2k rr13=2k rr14=2k rr15=2k
+ topen=200n
xrail FSOURCE VSS
+ RAIL0 RAIL1 RAIL2 RAIL3 RAIL4 RAIL5 RAIL6 RAIL7 RAIL8 RAIL9 RAIL10 RAIL11 RAIL12 RAIL13 RAIL14 RAIL15 fsource_rail
xlink_l0 RAIL0 FN_L0 VSS efuse_model state={sl0} rset={rl0} topen={topen}
xlink_r0 RAIL0 FN_R0 VSS efuse_model state={sr0} rset={rr0} topen={topen}
xlink_l1 RAIL1 FN_L1 VSS efuse_model state={sl1} rset={rl1} topen={topen}
xlink_r1 RAIL1 FN_R1 VSS efuse_model state={sr1} rset={rr1} topen={topen}
xlink_l2 RAIL2 FN_L2 VSS efuse_model state={sl2} rset={rl2} topen={topen}
xlink_r2 RAIL2 FN_R2 VSS efuse_model state={sr2} rset={rr2} topen={topen}
xlink_l3 RAIL3 FN_L3 VSS efuse_model state={sl3} rset={rl3} topen={topen}
xlink_r3 RAIL3 FN_R3 VSS efuse_model state={sr3} rset={rr3} topen={topen}
xlink_l4 RAIL4 FN_L4 VSS efuse_model state={sl4} rset={rl4} topen={topen}
xlink_r4 RAIL4 FN_R4 VSS efuse_model state={sr4} rset={rr4} topen={topen}
xlink_l5 RAIL5 FN_L5 VSS efuse_model state={sl5} rset={rl5} topen={topen}
xlink_r5 RAIL5 FN_R5 VSS efuse_model state={sr5} rset={rr5} topen={topen}
xlink_l6 RAIL6 FN_L6 VSS efuse_model state={sl6} rset={rl6} topen={topen}
xlink_r6 RAIL6 FN_R6 VSS efuse_model state={sr6} rset={rr6} topen={topen}
xlink_l7 RAIL7 FN_L7 VSS efuse_model state={sl7} rset={rl7} topen={topen}
xlink_r7 RAIL7 FN_R7 VSS efuse_model state={sr7} rset={rr7} topen={topen}
xlink_l8 RAIL8 FN_L8 VSS efuse_model state={sl8} rset={rl8} topen={topen}
xlink_r8 RAIL8 FN_R8 VSS efuse_model state={sr8} rset={rr8} topen={topen}
xlink_l9 RAIL9 FN_L9 VSS efuse_model state={sl9} rset={rl9} topen={topen}
xlink_r9 RAIL9 FN_R9 VSS efuse_model state={sr9} rset={rr9} topen={topen}
xlink_l10 RAIL10 FN_L10 VSS efuse_model state={sl10} rset={rl10} topen={topen}
xlink_r10 RAIL10 FN_R10 VSS efuse_model state={sr10} rset={rr10} topen={topen}
xlink_l11 RAIL11 FN_L11 VSS efuse_model state={sl11} rset={rl11} topen={topen}
xlink_r11 RAIL11 FN_R11 VSS efuse_model state={sr11} rset={rr11} topen={topen}
xlink_l12 RAIL12 FN_L12 VSS efuse_model state={sl12} rset={rl12} topen={topen}
xlink_r12 RAIL12 FN_R12 VSS efuse_model state={sr12} rset={rr12} topen={topen}
xlink_l13 RAIL13 FN_L13 VSS efuse_model state={sl13} rset={rl13} topen={topen}
xlink_r13 RAIL13 FN_R13 VSS efuse_model state={sr13} rset={rr13} topen={topen}
xlink_l14 RAIL14 FN_L14 VSS efuse_model state={sl14} rset={rl14} topen={topen}
xlink_r14 RAIL14 FN_R14 VSS efuse_model state={sr14} rset={rr14} topen={topen}
xlink_l15 RAIL15 FN_L15 VSS efuse_model state={sl15} rset={rl15} topen={topen}
xlink_r15 RAIL15 FN_R15 VSS efuse_model state={sr15} rset={rr15} topen={topen}
.ends fuse_array_model
