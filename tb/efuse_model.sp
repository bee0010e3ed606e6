* eFuse bench model
*
* The kit rsil link in series with a blow element. The element integrates the
* time that the link current spends above 12 mA and resets below it. After 2 us
* the link conductance falls linearly to that of rset over 200 ns and stays there.
* A silicide link opens by electromigration over tens to hundreds of ns, not in
* a step, so an instantaneous opening would overstate the FSOURCE jump that the
* unselected links see. The opening time is a parameter (topen) for the sweep.
* Preset a blown link with state=1, or with .ic v(xname.open)=1. Both
* integrators carry no current at the operating point (time 0), which keeps
* the intact state the only DC solution.
.subckt efuse_model PLUS MINUS SUB rset=2000 state=0 topen=200n r0=45
vsense PLUS sense 0
xlink sense mid SUB efuse

* time above 12 mA, in us
bhot 0 hot i = (time > 0) * 1m * 0.5 * (1 + tanh((abs(i(vsense)) - 12m) / 50u)) - (time > 0) * 0.5 * (1 - tanh((abs(i(vsense)) - 12m) / 50u)) * v(hot) * 100m
chot hot 0 1n
rhot hot 0 1e12

* opened fraction, latched
bopen 0 open i = (time > 0) * (v(open) < 1) * (v(open) > 1m ? 1 : 0.5 * (1 + tanh((v(hot) - 2) / 5m))) * 1n / topen
copen open 0 1n
ropen open 0 1e15

* blow element
bblow mid MINUS i = v(mid, MINUS) / max(1m, 1 / ((1 - min(1, v(open) + state)) / r0 + min(1, v(open) + state) / rset) - r0)
.ends efuse_model
