* step response of one port net model: {title}
* Every case of the model runs in this one session. The driver terminals share node drv,
* far terminal k is node f<k> with load capacitor cf<k>; t50 is from drv at 50 % to the
* far node at 50 %, both rising.
.options klu
{model}
{instance}
vdrv drv 0 pwl(0 0 {edge0} 1)
{loads}
.control
set noaskquit
{cases}
echo "ucpad session end"
quit
.endc
.end
