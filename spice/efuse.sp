* eFuse link
.subckt efuse PLUS MINUS SUB
* silicided poly link, 4 squares, about 45 ohm intact
xlink PLUS MINUS SUB rsil w=0.5u l=2u
.ends efuse
