* Read loads and test reference
.subckt load_ref VDD VDD_SW VSS LOAD TEST REF_L REF_R BL_L BL_R CL_L CL_R

* decode controls
xil_p LOADB LOAD VDD_SW VDD_SW sg13_lv_pmos w=0.6u l=0.13u
xil_n LOADB LOAD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xit_p TESTB TEST VDD_SW VDD_SW sg13_lv_pmos w=0.6u l=0.13u
xit_n TESTB TEST VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* isolation gate, left
xol_pa OL_MID LOADB VDD_SW VDD_SW sg13_lv_pmos w=1.2u l=0.13u
xol_pb ISO_L REF_L OL_MID VDD_SW sg13_lv_pmos w=1.2u l=0.13u
xol_na ISO_L LOADB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xol_nb ISO_L REF_L VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* isolation gate, right
xor_pa OR_MID LOADB VDD_SW VDD_SW sg13_lv_pmos w=1.2u l=0.13u
xor_pb ISO_R REF_R OR_MID VDD_SW sg13_lv_pmos w=1.2u l=0.13u
xor_na ISO_R LOADB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xor_nb ISO_R REF_R VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Reference current is the hv-to-lv threshold difference across xrb. It
* moves less over the corners than VDD minus one threshold, and needs no start-up.
xen TOP LOADB VDD_SW VDD_SW sg13_lv_pmos w=2u l=0.13u      $ under 2 % of xra
xra TOP G VSS rppd w=0.5u l=60u                             $ feeds the hv diode
xnh G G VSS VSS sg13_hv_nmos w=20u l=1u                      $ wide, weak inversion
xrb G H VSS rppd w=0.5u l=190u                              $ sets 4.4 uA at ss
xnl H H VSS VSS sg13_lv_nmos w=10u l=1u                      $ mirror input
xoff H LOADB VSS VSS sg13_lv_nmos w=0.3u l=0.13u            $ mirror off without LOAD

* mirror to the PMOS reference, 3:1 without TEST
xma PB H VSS VSS sg13_lv_nmos w=10u l=1u                    $ one unit, kept in TEST
xmb MB H VSS VSS sg13_lv_nmos w=20u l=1u                    $ two units
xmt PB TESTB MB VSS sg13_lv_nmos w=2u l=0.13u              $ drops the test current to a third
xpref PB PB VDD_SW VDD_SW sg13_lv_pmos w=4u l=2u            $ half a load
xpoff PB LOAD VDD_SW VDD_SW sg13_lv_pmos w=0.6u l=0.13u     $ loads off without LOAD

* bit-line loads
xpll BL_L PB VDD_SW VDD_SW sg13_lv_pmos w=8u l=2u ng=2      $ matched pair, 16 um2 each
xplr BL_R PB VDD_SW VDD_SW sg13_lv_pmos w=8u l=2u ng=2

* Hold the bit lines against the strobe. Without these the sense pair kicks
* each bit line by about 0.3 V and sends spikes of a few 100 uA into the
* links and FSOURCE.
xcbl BL_L VSS cap_cmim w=14u l=14u                          $ 300 fF
xcbr BL_R VSS cap_cmim w=14u l=14u

* Discharge the bit lines between reads. Load leakage would otherwise charge
* them and the caps above, which then dump 0.1 mA into a link when LOAD rises.
xdl BL_L LOADB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xdr BL_R LOADB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* isolation switches
xsl BL_L ISO_L CL_L VSS sg13_lv_nmos w=1u l=0.13u           $ small, it loads the fuse node
xsr BL_R ISO_R CL_R VSS sg13_lv_nmos w=1u l=0.13u

* reference half
xrsl BL_L REF_L CL_REF VSS sg13_lv_nmos w=1u l=0.13u        $ as the isolation switch
xrsr BL_R REF_R CL_REF VSS sg13_lv_nmos w=1u l=0.13u
xcref CL_REF VDD FN_REF VSS sg13_hv_nmos w=4.5u l=0.45u      $ replica of the read clamp
xref FN_REF VSS VSS rppd w=1u l=38.2u                       $ 10 kohm with its heads
.ends load_ref
