* Power gate and wake logic
.subckt power_gate VDD VSS VDD_SW RST_N RD PGM SLEEP RD_ACK PGM_ACK VALID_SET BUSY_I SAE_I
+ PRST_N ARM RD_REQ PGM_REQ VALID SAE BUSY CLK CLK_SW

* The always-on gates are drawn in hv devices rather than taken from the lv
* cells, because lv leakage at ff, 85 C would use a third of the macro's
* standby. Their few ns of extra delay is harmless here. Gates use NMOS of
* 0.5 um and PMOS of 1 um at the shortest hv length unless a size is noted.

* reset
xreset_p reset RST_N VDD VDD sg13_hv_pmos w=1u l=0.45u
xreset_n reset RST_N VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* read request: pending latch
* RD_REQ = not (RD_ACK and ARM, or reset, or read_pending_b)
xrd_req_p1 rd_req_1 RD_ACK VDD VDD sg13_hv_pmos w=1u l=0.45u
xrd_req_p2 rd_req_1 ARM VDD VDD sg13_hv_pmos w=1u l=0.45u
xrd_req_p3 rd_req_2 reset rd_req_1 VDD sg13_hv_pmos w=1u l=0.45u
xrd_req_p4 RD_REQ read_pending_b rd_req_2 VDD sg13_hv_pmos w=1u l=0.45u
xrd_req_n1 RD_REQ RD_ACK rd_req_3 VSS sg13_hv_nmos w=0.5u l=0.45u
xrd_req_n2 rd_req_3 ARM VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xrd_req_n3 RD_REQ reset VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xrd_req_n4 RD_REQ read_pending_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u
* read_pending_b = not (RD and read_armed, or RD_REQ)
xrd_set_p1 rd_set_1 RD VDD VDD sg13_hv_pmos w=1u l=0.45u
xrd_set_p2 rd_set_1 read_armed VDD VDD sg13_hv_pmos w=1u l=0.45u
xrd_set_p3 read_pending_b RD_REQ rd_set_1 VDD sg13_hv_pmos w=1u l=0.45u
xrd_set_n1 read_pending_b RD rd_set_2 VSS sg13_hv_nmos w=0.5u l=0.45u
xrd_set_n2 rd_set_2 read_armed VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xrd_set_n3 read_pending_b RD_REQ VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* read request: armed latch, set while RD is low
xrd_low_p read_low RD VDD VDD sg13_hv_pmos w=1u l=0.45u
xrd_low_n read_low RD VSS VSS sg13_hv_nmos w=0.5u l=0.45u
* read_armed = nor (RD_REQ, reset, read_armed_b)
xrd_arm_p1 rd_arm_1 RD_REQ VDD VDD sg13_hv_pmos w=1u l=0.45u
xrd_arm_p2 rd_arm_2 reset rd_arm_1 VDD sg13_hv_pmos w=1u l=0.45u
xrd_arm_p3 read_armed read_armed_b rd_arm_2 VDD sg13_hv_pmos w=1u l=0.45u
xrd_arm_n1 read_armed RD_REQ VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xrd_arm_n2 read_armed reset VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xrd_arm_n3 read_armed read_armed_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u
* read_armed_b = nor (read_low, read_armed)
xrd_armb_p1 rd_armb_1 read_low VDD VDD sg13_hv_pmos w=1u l=0.45u
xrd_armb_p2 read_armed_b read_armed rd_armb_1 VDD sg13_hv_pmos w=1u l=0.45u
xrd_armb_n1 read_armed_b read_low VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xrd_armb_n2 read_armed_b read_armed VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* program request: pending latch
xpg_req_p1 pg_req_1 PGM_ACK VDD VDD sg13_hv_pmos w=1u l=0.45u
xpg_req_p2 pg_req_1 ARM VDD VDD sg13_hv_pmos w=1u l=0.45u
xpg_req_p3 pg_req_2 reset pg_req_1 VDD sg13_hv_pmos w=1u l=0.45u
xpg_req_p4 PGM_REQ program_pending_b pg_req_2 VDD sg13_hv_pmos w=1u l=0.45u
xpg_req_n1 PGM_REQ PGM_ACK pg_req_3 VSS sg13_hv_nmos w=0.5u l=0.45u
xpg_req_n2 pg_req_3 ARM VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xpg_req_n3 PGM_REQ reset VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xpg_req_n4 PGM_REQ program_pending_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xpg_set_p1 pg_set_1 PGM VDD VDD sg13_hv_pmos w=1u l=0.45u
xpg_set_p2 pg_set_1 program_armed VDD VDD sg13_hv_pmos w=1u l=0.45u
xpg_set_p3 program_pending_b PGM_REQ pg_set_1 VDD sg13_hv_pmos w=1u l=0.45u
xpg_set_n1 program_pending_b PGM pg_set_2 VSS sg13_hv_nmos w=0.5u l=0.45u
xpg_set_n2 pg_set_2 program_armed VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xpg_set_n3 program_pending_b PGM_REQ VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* program request: armed latch, set while PGM is low
xpg_low_p program_low PGM VDD VDD sg13_hv_pmos w=1u l=0.45u
xpg_low_n program_low PGM VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xpg_arm_p1 pg_arm_1 PGM_REQ VDD VDD sg13_hv_pmos w=1u l=0.45u
xpg_arm_p2 pg_arm_2 reset pg_arm_1 VDD sg13_hv_pmos w=1u l=0.45u
xpg_arm_p3 program_armed program_armed_b pg_arm_2 VDD sg13_hv_pmos w=1u l=0.45u
xpg_arm_n1 program_armed PGM_REQ VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xpg_arm_n2 program_armed reset VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xpg_arm_n3 program_armed program_armed_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xpg_armb_p1 pg_armb_1 program_low VDD VDD sg13_hv_pmos w=1u l=0.45u
xpg_armb_p2 program_armed_b program_armed pg_armb_1 VDD sg13_hv_pmos w=1u l=0.45u
xpg_armb_n1 program_armed_b program_low VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xpg_armb_n2 program_armed_b program_armed VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* wake latch, set dominant
* set_b = nor (reset, RD_REQ, PGM_REQ)
xset_p1 set_1 reset VDD VDD sg13_hv_pmos w=1u l=0.45u
xset_p2 set_2 RD_REQ set_1 VDD sg13_hv_pmos w=1u l=0.45u
xset_p3 set_b PGM_REQ set_2 VDD sg13_hv_pmos w=1u l=0.45u
xset_n1 set_b reset VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xset_n2 set_b RD_REQ VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xset_n3 set_b PGM_REQ VSS VSS sg13_hv_nmos w=0.5u l=0.45u
* clear_b = nand (SLEEP, ARM)
xclr_p1 clear_b SLEEP VDD VDD sg13_hv_pmos w=1u l=0.45u
xclr_p2 clear_b ARM VDD VDD sg13_hv_pmos w=1u l=0.45u
xclr_n1 clear_b SLEEP clr_1 VSS sg13_hv_nmos w=0.5u l=0.45u
xclr_n2 clr_1 ARM VSS VSS sg13_hv_nmos w=0.5u l=0.45u
* wake = nand (set_b, hold_b), hold_b = nand (wake, clear_b)
xwake_p1 wake set_b VDD VDD sg13_hv_pmos w=1u l=0.45u
xwake_p2 wake hold_b VDD VDD sg13_hv_pmos w=1u l=0.45u
xwake_n1 wake set_b wake_1 VSS sg13_hv_nmos w=1u l=0.45u
xwake_n2 wake_1 hold_b VSS VSS sg13_hv_nmos w=1u l=0.45u
xhold_p1 hold_b wake VDD VDD sg13_hv_pmos w=1u l=0.45u
xhold_p2 hold_b clear_b VDD VDD sg13_hv_pmos w=1u l=0.45u
xhold_n1 hold_b wake hold_1 VSS sg13_hv_nmos w=0.5u l=0.45u
xhold_n2 hold_1 clear_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* header
xdrive_p header_gate wake VDD VDD sg13_hv_pmos w=4u l=0.45u     $ turn-off speed is not critical
xdrive_n header_gate wake VSS VSS sg13_hv_nmos w=8u l=0.45u     $ about 50 ns turn-on at ss, limits inrush
xheader VDD_SW header_gate VDD VDD sg13_hv_pmos w=3600u l=0.6u ng=72   $ 2.5 mA under 30 mV at ss, -40 C, L 0.6 um leaks less per mA
xdrain VDD_SW header_gate VSS VSS sg13_hv_nmos w=1u l=0.45u     $ empties VDD_SW asleep, so nothing floats
xwire_gate header_gate VSS cparasitic c=30f

* VDD_SW sense
* A strong lv PMOS against a weak long hv NMOS trips at 65 to 75% of VDD.
xsense_p switch_low VDD_SW VDD VDD sg13_lv_pmos w=1u l=0.13u
xsense_n switch_low VDD_SW VSS VSS sg13_hv_nmos w=0.3u l=2u
xup_p switch_up switch_low VDD VDD sg13_hv_pmos w=1u l=0.45u
xup_n switch_up switch_low VSS VSS sg13_hv_nmos w=0.5u l=0.45u
* ready_b = nand (wake, switch_up)
xready_p1 ready_b wake VDD VDD sg13_hv_pmos w=1u l=0.45u
xready_p2 ready_b switch_up VDD VDD sg13_hv_pmos w=1u l=0.45u
xready_n1 ready_b wake ready_1 VSS sg13_hv_nmos w=1u l=0.45u
xready_n2 ready_1 switch_up VSS VSS sg13_hv_nmos w=1u l=0.45u

* logic reset at VDD_SW level
* The inverter runs from VDD_SW, so PRST_N stays low while VDD_SW is off.
xprst PRST_N ready_b VDD_SW VSS sg13g2_inv_2
xwire_prst PRST_N VSS cparasitic c=30f

* clock gate
* CLK reaches the logic only once ready is up, so a resetting or half-powered
* VDD_SW domain is never clocked. The gate is on VDD and drops to 0 V asleep.
xclk_nand_p1 clk_b CLK VDD VDD sg13_hv_pmos w=1u l=0.45u
xclk_nand_p2 clk_b ready VDD VDD sg13_hv_pmos w=1u l=0.45u
xclk_nand_n1 clk_b CLK clk_1 VSS sg13_hv_nmos w=3u l=0.45u      $ drives the wide PMOS below
xclk_nand_n2 clk_1 ready VSS VSS sg13_hv_nmos w=3u l=0.45u
* Drive 29 clock pins and 200 um of wire. At ss, -40 C an hv PMOS on VDD has
* about 0.2 V of overdrive, and a 6 um one rose in 4.6 ns against the kit
* cells' largest transition of 2.5 ns. The falling edge already met it and
* is left as it was.
xclk_p CLK_SW clk_b VDD VDD sg13_hv_pmos w=16u l=0.45u
xclk_n CLK_SW clk_b VSS VSS sg13_hv_nmos w=3u l=0.45u
xwire_clk CLK_SW VSS cparasitic c=30f

* arm delay
xready_inv_p ready ready_b VDD VDD sg13_hv_pmos w=1u l=0.45u
xready_inv_n ready ready_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xdelay_r ready delayed VSS rhigh w=0.5u l=40u                   $ about 120 kohm
xdelay_c delayed VSS cap_cmim w=11u l=11u                       $ about 180 fF, 25 ns to trip at tt
xdelay_reset delayed ready_b VSS VSS sg13_hv_nmos w=1u l=0.45u  $ restarts the delay at once
xdelay_inv_p delayed_b delayed VDD VDD sg13_hv_pmos w=1u l=0.45u
xdelay_inv_n delayed_b delayed VSS VSS sg13_hv_nmos w=0.5u l=0.45u
* ARM = nor (ready_b, delayed_b)
xarm_p1 arm_1 ready_b VDD VDD sg13_hv_pmos w=4u l=0.45u
xarm_p2 ARM delayed_b arm_1 VDD sg13_hv_pmos w=4u l=0.45u
xarm_n1 ARM ready_b VSS VSS sg13_hv_nmos w=1u l=0.45u
xarm_n2 ARM delayed_b VSS VSS sg13_hv_nmos w=1u l=0.45u
xwire_arm ARM VSS cparasitic c=20f

* VALID latch, clear dominant
* valid_b = not (VALID_SET and ARM, or VALID)
xvset_p1 vset_1 VALID_SET VDD VDD sg13_hv_pmos w=1u l=0.45u
xvset_p2 vset_1 ARM VDD VDD sg13_hv_pmos w=1u l=0.45u
xvset_p3 valid_b VALID vset_1 VDD sg13_hv_pmos w=1u l=0.45u
xvset_n1 valid_b VALID_SET vset_2 VSS sg13_hv_nmos w=0.5u l=0.45u
xvset_n2 vset_2 ARM VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xvset_n3 valid_b VALID VSS VSS sg13_hv_nmos w=0.5u l=0.45u
* VALID = nor (reset, valid_b)
xvalid_p1 valid_1 reset VDD VDD sg13_hv_pmos w=4u l=0.45u      $ drives the pin
xvalid_p2 VALID valid_b valid_1 VDD sg13_hv_pmos w=4u l=0.45u
xvalid_n1 VALID reset VSS VSS sg13_hv_nmos w=1u l=0.45u
xvalid_n2 VALID valid_b VSS VSS sg13_hv_nmos w=1u l=0.45u

* output clamps
xsae_nand_p1 sae_b SAE_I VDD VDD sg13_hv_pmos w=1u l=0.45u
xsae_nand_p2 sae_b ARM VDD VDD sg13_hv_pmos w=1u l=0.45u
xsae_nand_n1 sae_b SAE_I sae_1 VSS sg13_hv_nmos w=1u l=0.45u
xsae_nand_n2 sae_1 ARM VSS VSS sg13_hv_nmos w=1u l=0.45u
xsae_p SAE sae_b VDD VDD sg13_hv_pmos w=8u l=0.45u             $ 16 strobe inputs and 400 um of wire
xsae_n SAE sae_b VSS VSS sg13_hv_nmos w=4u l=0.45u
xbusy_nand_p1 busy_b BUSY_I VDD VDD sg13_hv_pmos w=1u l=0.45u
xbusy_nand_p2 busy_b ARM VDD VDD sg13_hv_pmos w=1u l=0.45u
xbusy_nand_n1 busy_b BUSY_I busy_1 VSS sg13_hv_nmos w=1u l=0.45u
xbusy_nand_n2 busy_1 ARM VSS VSS sg13_hv_nmos w=1u l=0.45u
xbusy_p BUSY busy_b VDD VDD sg13_hv_pmos w=4u l=0.45u           $ drives the pin
xbusy_n BUSY busy_b VSS VSS sg13_hv_nmos w=2u l=0.45u

* wire loads to the logic
xwire_rd_req RD_REQ VSS cparasitic c=10f
xwire_pgm_req PGM_REQ VSS cparasitic c=10f
xwire_valid VALID VSS cparasitic c=10f
.ends power_gate
