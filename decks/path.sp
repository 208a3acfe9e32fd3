* whole pad path: {title}
* The pad in one mode, every pin at its level, DC path or load; one transient holds the
* input's rising edge and then its falling edge. Two operating points first check the mode.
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
alter @vin[pwl] = [ {pwl} ]
tran {step} {stop} 0 {step}
rusage all
meas tran t50_rise trig v({input}) val={input_rise} rise=1 targ v({output}) val={output_rise} {rise_edge}=1
meas tran t50_fall trig v({input}) val={input_fall} fall=1 targ v({output}) val={output_fall} {fall_edge}=1
meas tran end_rise find v({output}) at={end_rise}
meas tran end_fall find v({output}) at={end_fall}
echo "ucpad path end"
quit
.endc
.end
