* whole pad path: {title}
* The pad in one mode, every pin at its level, DC path or load. Two operating points check
* the mode; each input edge then runs a transient of its own from the DC state before it.
.include "{header}"
.include "{netlist}"
{options}

* SUPPLIES
{supplies}

* CONTROL LEVELS
{levels}

* DC PATHS
{dc_paths}

* STIMULUS AND LOAD
vin {input} 0 pwl(0 {low} 1 {low})
{load}

xpad {ports} {cell}

.control
set noaskquit
rusage all
alter @vin[pwl] = [ 0 {low} 1 {low} ]
op
echo "ucpad op low"
print v({output})
alter @vin[pwl] = [ 0 {high} 1 {high} ]
op
echo "ucpad op high"
print v({output})
echo "ucpad mode end"
rusage all
{transients}
echo "ucpad path end"
quit
.endc
.end
