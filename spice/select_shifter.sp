* VDD to VDDH select shifter
* The level shifter with a release latch: SAFE_H forces OUT low and clears the
* latch, and the shifter follows IN again only once IN has been seen low with
* SAFE_H low. A select left high by logic that came up at random therefore
* cannot raise the program gate when SAFE_H releases; the gate's edge would
* pull about 0.3 pC through the link in a nanosecond.
.subckt select_shifter IN SAFE_H OUT OUTB VDD VDDH VSS

* invert input on VDD
xpi INB IN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xni INB IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* invert safe on VDDH
xps SAFEB SAFE_H VDDH VDDH sg13_hv_pmos w=0.3u l=0.5u
xns SAFEB SAFE_H VSS VSS sg13_hv_nmos w=0.3u l=0.6u

* release latch, REL high once released
xrp REL RELB VDDH VDDH sg13_hv_pmos w=0.3u l=1u   $ weak, as the shifter's own load
xrbp RELB REL VDDH VDDH sg13_hv_pmos w=0.3u l=1u
xclr REL SAFE_H VSS VSS sg13_hv_nmos w=1u l=0.6u   $ beats xrp at once
xset1 RELB INB SETM VSS sg13_hv_nmos w=2u l=0.45u  $ gate at VDD only, as xnb
xset2 SETM SAFEB VSS VSS sg13_hv_nmos w=2u l=0.6u

* cross-coupled load
xpa OUTB OUT VDDH VDDH sg13_hv_pmos w=0.3u l=1u   $ weak against 1.08 V inputs
xpb OUT OUTB VDDH VDDH sg13_hv_pmos w=0.3u l=1u   $ weak against 1.08 V inputs

* input pair
xna OUTB IN STACK VSS sg13_hv_nmos w=4u l=0.45u   $ gate at VDD only
xnb OUT INB VSS VSS sg13_hv_nmos w=2u l=0.45u     $ gate at VDD only

* safe force
xnc STACK REL VSS VSS sg13_hv_nmos w=4u l=0.6u     $ opens the input path until released
xnf OUT SAFE_H VSS VSS sg13_hv_nmos w=1u l=0.6u    $ beats xpb while VDD is dead
xnh OUT RELB VSS VSS sg13_hv_nmos w=1u l=0.6u      $ holds OUT low until released
xph OUTB REL VDDH VDDH sg13_hv_pmos w=4u l=0.5u    $ holds OUTB high until released, against the IN edge through xna (1 um passed 1.1 uA at ff)
.ends select_shifter
