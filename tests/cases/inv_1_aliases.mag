# birow_r272__inv_1 with Magic's other names for nwell, pwell, pdiff and locali
magic
tech sky130A
magscale 1 2
timestamp 0
<< allwellplane >>
rect -38 256 314 582
<< psub >>
rect 0 0 276 256
<< nmos >>
rect 92 47 122 177
<< pmos >>
rect 92 297 122 497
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
<< pdiffusion >>
rect 39 297 92 315
rect 122 297 175 315
rect 39 315 47 349
rect 81 315 92 349
rect 122 315 175 342
rect 122 342 133 349
rect 167 342 175 349
rect 39 349 92 383
rect 122 349 133 376
rect 167 349 175 376
rect 122 376 175 383
rect 39 383 47 417
rect 81 383 92 417
rect 122 383 175 410
rect 122 410 133 417
rect 167 410 175 417
rect 39 417 92 451
rect 122 417 133 444
rect 167 417 175 444
rect 122 444 175 451
rect 39 451 47 485
rect 81 451 92 485
rect 122 451 175 485
rect 39 485 92 497
rect 122 485 175 497
<< ndiffc >>
rect 47 59 81 93
rect 133 99 167 133
rect 47 127 81 161
<< pdiffc >>
rect 47 315 81 349
rect 133 342 167 376
rect 47 383 81 417
rect 133 410 167 444
rect 47 451 81 485
<< poly >>
rect 92 21 122 47
rect 92 177 122 297
rect 37 205 92 221
rect 37 221 47 255
rect 81 221 92 255
rect 37 255 92 271
rect 92 497 122 523
<< polycont >>
rect 47 221 81 255
<< li >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 47 0 81 59
rect 133 83 167 99
rect 47 93 81 127
rect 133 133 167 342
rect 47 161 81 177
rect 31 221 47 255
rect 81 221 97 255
rect 47 299 81 315
rect 47 349 81 383
rect 133 376 167 410
rect 47 417 81 451
rect 133 444 167 460
rect 47 485 81 544
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 276 561
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
<< metal1 >>
rect 0 -48 276 48
rect 0 496 276 592
<< labels >>
flabel li1 s 46 238 46 238 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 138 238 138 238 0 FreeSans 200 0 0 0 Y
port 6 nsew signal output
flabel metal1 s 138 0 138 0 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel metal1 s 138 544 138 544 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel nwell s 138 544 138 544 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel pw s 138 1 138 1 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 276 544
string LEFclass CORE
string LEFsite birow_r272_site
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 276 256
string MASKHINTS_PSDM 0 256 276 582
<< end >>
