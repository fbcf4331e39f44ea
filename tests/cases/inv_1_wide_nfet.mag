# inv_1 gates, the nfet 0.005 um wider
magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 92 47 122 178
<< pmos >>
rect 92 419 122 619
<< labels >>
flabel locali s 48 259 48 259 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 288 666
string LEFclass CORE
<< end >>
