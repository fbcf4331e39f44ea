# pin A on the left edge of its li1, so no access square fits
magic
tech sky130A
magscale 1 2
timestamp 0
<< poly >>
rect 31 158 65 212
<< polycont >>
rect 31 168 65 202
<< locali >>
rect 48 20 82 130
<< metal1 >>
rect 0 -48 192 48
rect 0 618 192 714
<< labels >>
flabel locali s 48 111 48 111 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 48 185 48 185 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel metal1 s 96 0 96 0 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel metal1 s 96 666 96 666 0 FreeSans 200 0 0 0 VPWR
port 4 nsew power bidirectional abutment
flabel locali s 60 100 60 100 0 FreeSans 200 0 0 0 note
<< properties >>
string FIXED_BBOX 0 0 192 666
string LEFclass CORE
<< end >>
