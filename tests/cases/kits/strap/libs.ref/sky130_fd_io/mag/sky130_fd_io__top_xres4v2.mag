magic
tech sky130A
timestamp 0
<< metal3 >>
rect 0 0 400 66
<< labels >>
flabel metal3 s 0 0 60 66 3 FreeSans 520 90 0 0 G
port 0 nsew signal input
flabel metal3 s 100 0 160 66 3 FreeSans 520 90 0 0 H
port 1 nsew signal output
flabel metal3 s 200 0 260 66 3 FreeSans 520 90 0 0 VDDIO
port 2 nsew power bidirectional
flabel metal3 s 300 0 360 66 3 FreeSans 520 90 0 0 VSSD
port 3 nsew ground bidirectional
<< end >>
