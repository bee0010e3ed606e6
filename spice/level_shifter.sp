* VDD to VDDH level shifter
.subckt level_shifter IN SAFE_H OUT OUTB VDD VDDH VSS

* invert input on VDD
xpi INB IN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xni INB IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* invert safe on VDDH
xps SAFEB SAFE_H VDDH VDDH sg13_hv_pmos w=0.3u l=0.5u
xns SAFEB SAFE_H VSS VSS sg13_hv_nmos w=0.3u l=0.6u

* cross-coupled load
xpa OUTB OUT VDDH VDDH sg13_hv_pmos w=0.3u l=1u   $ weak against 1.08 V inputs
xpb OUT OUTB VDDH VDDH sg13_hv_pmos w=0.3u l=1u   $ weak against 1.08 V inputs

* input pair
xna OUTB IN STACK VSS sg13_hv_nmos w=4u l=0.45u   $ gate at VDD only
xnb OUT INB VSS VSS sg13_hv_nmos w=2u l=0.45u     $ gate at VDD only

* safe force
xnc STACK SAFEB VSS VSS sg13_hv_nmos w=4u l=0.6u   $ opens the input path under SAFE_H
xnf OUT SAFE_H VSS VSS sg13_hv_nmos w=1u l=0.6u    $ beats xpb while VDD is dead
.ends level_shifter
