* pin capacitance: {title}
* The mode's output ({output}) is left open, and the charge that vin delivers over the ramp
* is read against the swing.
.include "{header}"
.include "{netlist}"
.options klu

* SUPPLIES
{supplies}

* CONTROL LEVELS
{levels}

* DC PATHS
{dc_paths}

* RAMP AND ADDED CAPACITOR
vin {pin} 0 pwl(0 {low} {ramp} {high})
{added}

xpad {ports} {cell}

.control
set noaskquit
tran {step} {ramp} 0 {step}
meas tran charge integ i(vin) from=0 to={ramp}
echo "ucpad pincap end"
quit
.endc
.end
