# birow_r333__inv_1 with a port use that Magic does not know
magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 333 326 704
<< pwell >>
rect 0 0 288 333
<< nmos >>
rect 92 47 122 177
<< pmos >>
rect 92 419 122 619
<< ndiff >>
rect 39 47 92 59
rect 122 47 175 59
rect 39 59 47 93
rect 81 59 92 93
rect 122 59 175 93
rect 39 93 92 127
rect 122 93 175 99
rect 122 99 133 127
rect 167 99 175 127
rect 39 127 47 161
rect 81 127 92 161
rect 122 127 133 133
rect 167 127 175 133
rect 122 133 175 161
rect 39 161 92 177
rect 122 161 175 177
<< pdiff >>
rect 39 419 92 437
rect 122 419 175 437
rect 39 437 47 471
rect 81 437 92 471
rect 122 437 175 464
rect 122 464 133 471
rect 167 464 175 471
rect 39 471 92 505
rect 122 471 133 498
rect 167 471 175 498
rect 122 498 175 505
rect 39 505 47 539
rect 81 505 92 539
rect 122 505 175 532
rect 122 532 133 539
rect 167 532 175 539
rect 39 539 92 573
rect 122 539 133 566
rect 167 539 175 566
rect 122 566 175 573
rect 39 573 47 607
rect 81 573 92 607
rect 122 573 175 607
rect 39 607 92 619
rect 122 607 175 619
<< ndiffc >>
rect 47 59 81 93
rect 133 99 167 133
rect 47 127 81 161
<< pdiffc >>
rect 47 437 81 471
rect 133 464 167 498
rect 47 505 81 539
rect 133 532 167 566
rect 47 573 81 607
<< poly >>
rect 92 21 122 47
rect 92 177 122 419
rect 37 243 92 259
rect 37 259 47 293
rect 81 259 92 293
rect 37 293 92 309
rect 92 619 122 645
<< polycont >>
rect 47 259 81 293
<< locali >>
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 288 17
rect 47 0 81 59
rect 133 83 167 99
rect 47 93 81 127
rect 133 133 167 464
rect 47 161 81 177
rect 31 259 47 293
rect 81 259 97 293
rect 47 421 81 437
rect 47 471 81 505
rect 133 498 167 532
rect 47 539 81 573
rect 133 566 167 582
rect 47 607 81 666
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 288 683
<< viali >>
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 31 649 65 683
rect 127 649 161 683
rect 223 649 257 683
<< metal1 >>
rect 0 -48 288 48
rect 0 618 288 714
<< labels >>
flabel locali s 48 259 48 259 0 FreeSans 200 0 0 0 A
port 1 nsew nokit input
flabel locali s 144 259 144 259 0 FreeSans 200 0 0 0 Y
port 6 nsew signal output
flabel metal1 s 144 0 144 0 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel metal1 s 144 666 144 666 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel nwell s 144 666 144 666 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel pwell s 144 1 144 1 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 288 666
string LEFclass CORE
string LEFsite birow_r333_site
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 288 333
string MASKHINTS_PSDM 0 333 288 704
<< end >>
