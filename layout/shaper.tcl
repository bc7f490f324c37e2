#-----------------------------------------------------------------------
# shaper.tcl  drawn shaper from the kit's device generators
#-----------------------------------------------------------------------
# Run from build/layout by make layout:
#   magic -dnull -noconsole -rcfile sky130A.magicrc ../../layout/shaper.tcl

#-----------------------------------------------------------------------
# Device sizes, as in xschem/shaper.sch
#-----------------------------------------------------------------------
# MOS: W and L in um, nf fingers, split into two units for a pair.
# Resistors: width, length in um (as netlisted) and series segments.
# MIM capacitors: width and length in um, each half of a matched pair.
set mos {
  M4_1    pfet_01v8      360.0   3.0   12
  M4A_1   pfet_01v8      360.0   3.0   12
  M3_1    nfet_05v0_nvt  400.0   2.0   20
  M3A_1   nfet_05v0_nvt  400.0   2.0   20
  M2_1    nfet_01v8      360.0   2.0   12
  M2A_1   nfet_01v8      360.0   2.0   12
  M1_1    nfet_01v8       34.0   0.91   4
  M1A_1   nfet_01v8       34.0   0.91   4
  MC1P    nfet_01v8       18.0   3.0    2
  MC1N    nfet_01v8       18.0   3.0    2
  M4_2    pfet_01v8      360.0   3.0   12
  M4A_2   pfet_01v8      360.0   3.0   12
  M3_2    nfet_01v8_lvt  160.0   0.5   16
  M3A_2   nfet_01v8_lvt  160.0   0.5   16
  M2_2    nfet_01v8      360.0   2.0   12
  M2A_2   nfet_01v8      360.0   2.0   12
  M1_2    nfet_01v8       34.0   0.91   4
  M1A_2   nfet_01v8       34.0   0.91   4
  M4_3    pfet_01v8      360.0   3.0   12
  M4A_3   pfet_01v8      360.0   3.0   12
  M3_3    nfet_01v8_lvt  160.0   0.5   16
  M3A_3   nfet_01v8_lvt  160.0   0.5   16
  M2_3    nfet_01v8      360.0   2.0   12
  M2A_3   nfet_01v8      360.0   2.0   12
  M1_3    nfet_01v8       34.0   0.91   4
  M1A_3   nfet_01v8       34.0   0.91   4
  M4R     pfet_01v8       90.0   3.0    3
  M3R     nfet_01v8_lvt   40.0   0.5    4
  M2R     nfet_01v8       90.0   2.0    3
  M1R     nfet_01v8        8.5   0.91   1
  MBP     pfet_01v8       10.0   0.5    1
  MBN     nfet_01v8       76.0   2.0    2
  MBT     nfet_01v8        7.16  0.91   1
  M5      nfet_01v8        8.0   5.0    2
  M5A     nfet_01v8        8.0   5.0    2
  M7      pfet_01v8_lvt    8.0  20.0    2
  M7A     pfet_01v8_lvt    8.0  20.0    2
  M6      nfet_01v8        2.0  20.0    1
  M8      nfet_01v8_lvt    8.0   0.5    2
  M8A     nfet_01v8_lvt    8.0   0.5    2
  M9      nfet_01v8        7.0   2.0    1
  M9B     nfet_01v8        7.0   2.0    1
  M9T     nfet_01v8        2.0   2.76   1
  M9TB    nfet_01v8        2.0   2.76   1
  MSP     pfet_01v8        2.0   0.5    1
  MSR     nfet_01v8       64.0  20.0    8
  M6R     nfet_01v8        2.0  20.0    1
  M7R     pfet_01v8_lvt    8.0  20.0    1
  M7S     pfet_01v8_lvt    8.0  20.0    1
  MKA     nfet_01v8_lvt    2.0   4.8    1
  MKB     nfet_01v8_lvt    2.0   4.8    1
  MPB     nfet_01v8        2.0   2.0    1
  MPC     nfet_01v8        2.0   2.0    1
  MWP     nfet_01v8_lvt    2.0   2.0    1
  MWN     nfet_01v8_lvt    2.0   2.0    1
  MWL     pfet_01v8_lvt    2.0   0.5    1
  MTP     pfet_01v8        2.0   0.5    1
  MTR     pfet_01v8        2.0   0.5    1
  MTD     nfet_01v8        2.0  20.0    1
  MI1P    pfet_01v8        2.0   4.0    1
  MI1N    nfet_01v8        2.0   4.0    1
  MNP1    pfet_01v8        2.0   0.5    1
  MNP2    pfet_01v8        2.0   0.5    1
  MNN1    nfet_01v8        2.0   0.5    1
  MNN2    nfet_01v8        2.0   0.5    1
  MI2P    pfet_01v8        2.0   0.5    1
  MI2N    nfet_01v8        2.0   0.5    1
  MR1P    pfet_01v8        2.0   0.5    1
  MR1N    nfet_01v8        2.0   0.5    1
  MR2P    pfet_01v8        2.0   0.5    1
  MR2N    nfet_01v8        2.0   0.5    1
  MLP1    pfet_01v8        2.0   0.5    1
  MLP2    pfet_01v8        2.0   0.5    1
  MLP3    pfet_01v8        2.0   0.5    1
  MLP4    pfet_01v8        2.0   0.5    1
  MLN1    nfet_01v8        2.0   0.5    1
  MLN2    nfet_01v8        2.0   0.5    1
  MLN3    nfet_01v8        2.0   0.5    1
  MLN4    nfet_01v8        2.0   0.5    1
  MRVN    nfet_01v8        2.0   0.5    1
  MRVP    pfet_01v8_lvt    2.0   0.5    1
  MRPN    nfet_01v8        2.0   0.5    1
  MRPP    pfet_01v8_lvt    2.0   0.5    1
  MRNN    nfet_01v8        2.0   0.5    1
  MRNP    pfet_01v8_lvt    2.0   0.5    1
  MFPN    nfet_01v8        2.0   0.5    1
  MFPP    pfet_01v8_lvt    2.0   0.5    1
  MFNN    nfet_01v8        2.0   0.5    1
  MFNP    pfet_01v8_lvt    2.0   0.5    1
  MTIP    pfet_01v8_lvt    8.0   0.5    2
  MTIN    nfet_01v8        2.0  20.0    1
  MTJP    pfet_01v8        2.0   0.5    1
  MTJN    nfet_01v8        2.0   0.5    1
}
set res {
  RZA_1   1.0    9.75   2
  RZB_1   1.0    9.75   2
  RZA_2   1.0   20.81   2
  RZB_2   1.0   20.81   2
  RZA_3   1.0   10.41   1
  RZB_3   1.0   10.41   1
  RZC_3   1.0   10.41   1
  RZD_3   1.0   10.41   1
  RS1A    1.0    1.01   1
  RS1B    1.0    1.01   1
  RS2A    1.0    2.52   1
  RS2B    1.0    2.52   1
  RS3A    1.0   20.81   2
  RS3B    1.0   20.81   2
  R3A     1.0    2.98   1
  R3B     1.0    2.98   1
  RT      1.0   116.0   4
  RB      1.0   189.0   7
  RFA     1.0   150.0   5
  RFB     1.0   150.0   5
  RFC     1.0   150.0   5
  RFD     1.0   150.0   5
  RL1P    1.0   150.0   3
  RL1N    1.0   150.0   3
  RL2P    1.0   150.0   3
  RL2N    1.0   150.0   3
  RL3P    1.0   150.0   3
  RL3N    1.0   150.0   3
  RD8     1.0   300.0   6
}
set mim {
  CS2A    113.3  56.65
  CS2B    113.3  56.65
  CS3A    31.73  15.865
  CS3B    31.73  15.865
  CREFA   44.57  22.285
  CREFB   44.57  22.285
  CSPA    31.47  15.735
  CSPB    31.47  15.735
  CZA_1   15.8   15.8
  CZB_1   15.8   15.8
  CZA_2   15.8   15.8
  CZB_2   15.8   15.8
  CZA_3   15.8   15.8
  CZB_3   15.8   15.8
  CFA     35.0   35.0
  CFB     35.0   35.0
  CIA     28.5   28.5
  CIB     28.5   28.5
  CAA     15.9   15.9
  CAB     15.9   15.9
  CL1A    15.9   15.9
  CL1B    15.9   15.9
  CL2A    15.9   15.9
  CL2B    15.9   15.9
  CL3A    15.9   15.9
  CL3B    15.9   15.9
  CT      27.0   27.0
}

#-----------------------------------------------------------------------
# Connections, as in build/lvs/shaper.spice
#-----------------------------------------------------------------------
# MOS: drain gate source bulk. Resistors: end1 end2. MIM: top bottom.
set nets {
  M4_1  {o1n  vb_sp vdd vdd}   M4A_1 {o1p  vb_sp vdd vdd}
  M3_1  {o1n  inp   s1p vss}   M3A_1 {o1p  inn   s1n vss}
  M2_1  {s1p  vb_sh t1  vss}   M2A_1 {s1n  vb_sh t1  vss}
  M1_1  {t1   o1p   vss vss}   M1A_1 {t1   o1n   vss vss}
  MC1P  {vss  o1p   vss vss}   MC1N  {vss  o1n   vss vss}
  M4_2  {o2n  vb_sp vdd vdd}   M4A_2 {o2p  vb_sp vdd vdd}
  M3_2  {o2n  o1p   s2p vss}   M3A_2 {o2p  o1n   s2n vss}
  M2_2  {s2p  vb_sh t2  vss}   M2A_2 {s2n  vb_sh t2  vss}
  M1_2  {t2   o2p   vss vss}   M1A_2 {t2   o2n   vss vss}
  M4_3  {outn vb_sp vdd vdd}   M4A_3 {outp vb_sp vdd vdd}
  M3_3  {outn o2p   s3p vss}   M3A_3 {outp o2n   s3n vss}
  M2_3  {s3p  vb_sh t3  vss}   M2A_3 {s3n  vb_sh t3  vss}
  M1_3  {t3   outp  vss vss}   M1A_3 {t3   outn  vss vss}
  M4R   {vb_sp vb_sp vdd vdd}  M3R   {vb_sp vref sr vss}
  M2R   {sr   vb_sh tr  vss}   M1R   {tr   vref  vss vss}
  MBP   {vb_sh vb_p vdd vdd}   MBN   {vb_sh vb_sh tb vss}
  MBT   {tb   vref  vss vss}
  M5    {od   fp    sv  vss}   M5A   {vc   fn    sv  vss}
  M7    {od   od    vdd vdd}   M7A   {vc   od    vdd vdd}
  M6    {sv   vb_sv vss vss}   M9    {st   vb_sh t9  vss}
  M8    {o2p  vc    st  vss}   M8A   {o2n  odr   sta vss}
  M9B   {sta  vb_sh t9b vss}   M9T   {t9   vref  vss vss}
  M9TB  {t9b  vref  vss vss}   MSP   {vb_sv vb_p vdd vdd}
  MSR   {vb_sv vb_sv vss vss}  M6R   {odr  vb_sv vss vss}
  M7R   {odr  odr   vdd vdd}   M7S   {odr  odr   vdd vdd}
  MKA   {vc   vc    od  vss}   MKB   {od   od    vc  vss}
  MPB   {odr  rst   vss vss}   MPC   {od   rst   vss vss}
  MWP   {trip_n outp outn vss} MWN   {trip_n outn outp vss}
  MWL   {trip_n trip_n vdd vdd} MTP   {ct   trip_b vdd vdd}
  MTR   {ct   rst_b vdd vdd}   MTD   {ct   vb_sv vss vss}
  MI1P  {ctb  ct    vdd vdd}   MI1N  {ctb  ct    vss vss}
  MNP1  {hold trip_b vdd vdd}  MNP2  {hold ctb   vdd vdd}
  MNN1  {hold trip_b nx vss}   MNN2  {nx   ctb   vss vss}
  MI2P  {hold_n hold vdd vdd}  MI2N  {hold_n hold vss vss}
  MR1P  {rst  rst_n vdd vdd}   MR1N  {rst  rst_n vss vss}
  MR2P  {rst_b rst  vdd vdd}   MR2N  {rst_b rst  vss vss}
  MLP1  {lx1  hold_n vdd vdd}  MLP2  {pwr  pwr_b lx1 vdd}
  MLN1  {pwr  hold_n vss vss}  MLN2  {pwr  pwr_b vss vss}
  MLP3  {lx2  rst   vdd vdd}   MLP4  {pwr_b pwr  lx2 vdd}
  MLN3  {pwr_b rst  vss vss}   MLN4  {pwr_b pwr  vss vss}
  MRVN  {vc   pwr   odr vss}   MRVP  {vc   pwr_b odr vdd}
  MRPN  {fp   pwr   z3  vss}   MRPP  {fp   pwr_b z3  vdd}
  MRNN  {fn   pwr   z3  vss}   MRNP  {fn   pwr_b z3  vdd}
  MFPN  {ap   hold_n aq vss}   MFPP  {ap   hold  aq  vdd}
  MFNN  {an   hold_n bq vss}   MFNP  {an   hold  bq  vdd}
  MTIP  {trip trip_n vdd vdd}  MTIN  {trip vb_sv vss vss}
  MTJP  {trip_b trip vdd vdd}  MTJN  {trip_b trip vss vss}
  RZA_1 {z1 o1p}   RZB_1 {o1n z1}   RZA_2 {z2 o2p}   RZB_2 {o2n z2}
  RZA_3 {hp outp}  RZB_3 {outn hn}  RZC_3 {z3 hp}    RZD_3 {hn z3}
  RS1A  {y1 s1p}   RS1B  {s1n y1}   RFA   {hp ap1}   RFB   {hn an1}
  RS2A  {y2a s2p}  RS2B  {s2n y2b}  RS3A  {y3 s3p}   RS3B  {s3n y3}
  R3A   {y3a s3p}  R3B   {y3b s3n}  RT    {vref vdd} RB    {vss vref}
  CS2A  {y2a y2b}  CS2B  {y2a y2b}  CS3A  {y3a y3b}  CS3B  {y3a y3b}
  CREFA {vref vss} CREFB {vref vss} CSPA  {vb_sp vdd} CSPB  {vb_sp vdd}
  CZA_1 {z1 vss}   CZB_1 {z1 vss}   CZA_2 {z2 vss}   CZB_2 {z2 vss}
  CZA_3 {z3 vss}   CZB_3 {z3 vss}   RFC   {aq fp}    RFD   {bq fn}
  RD8   {st sta}   CAA   {ap an}    CAB   {an ap}    CT    {ct vss}
  CFA   {fp fn}    CFB   {fn fp}    CIA   {vc vdd}   CIB   {vc vdd}
  RL1P  {ap1 ap2}  RL1N  {an1 an2}  RL2P  {ap2 ap3}  RL2N  {an2 an3}
  RL3P  {ap3 ap}   RL3N  {an3 an}   CL1A  {ap1 an1}  CL1B  {an1 ap1}
  CL2A  {ap2 an2}  CL2B  {an2 ap2}  CL3A  {ap3 an3}  CL3B  {an3 ap3}
}
set ports {inp inn rst_n outp outn vb_p vdd vss}

# inner nets that the benches probe, labelled but not ports
set probes {s1p t1 o1p o1n}

# Net groups whose buses share one span and stack in the order given,
# from the devices up. The inputs would otherwise cross and run beside
# the stage-1 sources unequally, and the dummy input's side would see a
# different coupling. Mirrored, each input runs beside the other side's
# source and crosses both sources equally.
set alike {{s1n inp inn s1p}}
set rank {}
foreach group $alike {
  foreach net $group index [lsearch -all $group *] {dict set rank $net $index}
}

#-----------------------------------------------------------------------
# Placement, one row per stage, the servo, then bias and capacitors
#-----------------------------------------------------------------------
# A and B are the two devices of a pair, d a dummy. Resistor pairs
# alternate their segments, capacitor halves sit side by side. Rows are
# stacked from the bottom, each left to right. The servo's trim pair and
# the first half of its input filter sit in the stage-3 row, so that the
# stage-2 outputs and the drain resistor taps carry no bus into the servo
# rows, and so does the window detector, whose gates sit on the outputs.
# The servo's ladder takes a row of its own next to RFA, away from the
# logic nets of the hold. The hold switches, the second filter half, the
# filter capacitors and the sense pair share the next row, so that the
# held nodes aq, bq, fp and fn stay inside it and need no trunk beside
# another net's. The window detector's timer and logic take a row of
# their own. The ladder's resistors are drawn in three segments of 50 um,
# so that their joints, which carry no net of the schematic, stay few,
# and so is RD8, which shares their row.
# The servo's bias unit MSR sits in the logic row beside the timer and
# window reference that it biases.
set rows {
  { {M3_1 M3A_1 dABBAd}  {M2_1 M2A_1 dABBAd}  {M1_1 M1A_1 dABBAd}
    {M4_1 M4A_1 dABBAd}  {RZA_1 RZB_1 AB}     {RS1A RS1B AB}
    {CZA_1 CZB_1 AB} }
  { {M3_2 M3A_2 dABBAd}  {M2_2 M2A_2 dABBAd}  {M1_2 M1A_2 dABBAd}
    {M4_2 M4A_2 dABBAd}  {RZA_2 RZB_2 AB}     {RS2A RS2B AB}
    {CZA_2 CZB_2 AB} }
  { {M8 M8A dABBAd}      {M9 M9B AB}          {M9T M9TB AB}
    {MWP MWN AB}         {M3_3 M3A_3 dABBAd}
    {M2_3 M2A_3 dABBAd}  {M1_3 M1A_3 dABBAd}  {M4_3 M4A_3 dABBAd}
    {RZA_3 RZB_3 AB}     {RFA RFB AB}         {RZC_3 RZD_3 AB}
    {RS3A RS3B AB}       {R3A R3B AB}         {CZA_3 CZB_3 AB} }
  { {CL1A CL1B AB}       {RL1P RL1N AB}       {CL2A CL2B AB}
    {RL2P RL2N AB}       {CL3A CL3B AB}       {RL3P RL3N AB}
    {CAA CAB AB}         {RD8 A} }
  { {MFPN MFNN AB}       {MFPP MFNP AB}       {RFC RFD AB}
    {MRPN MRNN AB}       {MRPP MRNP AB}       {CFA CFB AB}
    {M5 M5A dABBAd}      {M7 M7A dABBAd}      {M6 A}
    {M6R A}              {M7R M7S AB}
    {MKA MKB AB}         {MPB MPC AB}
    {MRVN A}             {MRVP A}             {CIA CIB AB} }
  { {MSP A}              {MSR A}              {MWL A}              {MTIP A}
    {MTIN A}             {MTJP A}             {MTJN A}             {MTP A}
    {MTR A}              {MTD A}              {CT A}
    {MI1P A}             {MI1N A}             {MNP1 MNP2 AB}
    {MNN1 MNN2 AB}       {MI2P A}             {MI2N A}
    {MR1P A}             {MR1N A}             {MR2P A}
    {MR2N A}             {MLP1 MLP2 AB}       {MLP3 MLP4 AB}
    {MLN1 MLN2 AB}       {MLN3 MLN4 AB} }
  { {M4R A} {MBP A} {M3R A} {M2R A} {M1R A} {MBN A} {MBT A}
    {RT A} {RB A} {CS3A CS3B AB} {CREFA CREFB AB} }
  { {MC1P MC1N dABBAd}   {CS2A CS2B AB}       {CSPA CSPB AB} }
}

#-----------------------------------------------------------------------
# Rules of the wiring, in um
#-----------------------------------------------------------------------
set gap       1.5   ;# between units, above the nwell spacing
set column    0.8   ;# pitch of the metal3 drops
set pitch     1.0   ;# pitch of the metal2 buses
set margin    2.0   ;# tallest unit to the first bus
set aisle     3.0   ;# last bus to the next row

#-----------------------------------------------------------------------
# Helpers
#-----------------------------------------------------------------------
snap internal
proc u {x} {return [expr {int(round($x * 200.0))}]}

proc rect {layer x1 y1 x2 y2} {
  box values [u $x1] [u $y1] [u $x2] [u $y2]
  paint $layer
}

proc via {layer x y} {
  set half [dict get {via1 0.13 via2 0.14 via3 0.16} $layer]
  rect $layer [expr {$x - $half}] [expr {$y - $half}] \
              [expr {$x + $half}] [expr {$y + $half}]
}

# rectangles of one saved cell, in um, by layer
proc shapes {cell} {
  set channel [open $cell.mag]
  set result {}
  foreach line [split [read $channel] "\n"] {
    if {[regexp {^<< (\S+) >>} $line -> layer]} continue
    if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
      dict lappend result $layer [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] \
                                       [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
    }
  }
  close $channel
  return $result
}

proc centers {rectangles axis} {
  set result {}
  foreach r $rectangles {
    lappend result [expr {([lindex $r $axis] + [lindex $r [expr {$axis + 2}]]) / 2.0}]
  }
  return [lsort -real -unique $result]
}

proc extent {rectangles index pick} {
  set values {}
  foreach r $rectangles {lappend values [lindex $r $index]}
  return [tcl::mathfunc::$pick {*}$values]
}

# draw one unit cell with a kit generator, return its bounding box
proc unit {cell generator parameters} {
  load $cell
  box values 0 0 0 0
  sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $parameters]
  select top cell
  set bbox [box values]
  save $cell
  return [lmap v $bbox {expr {$v / 200.0}}]
}

#-----------------------------------------------------------------------
# Unit cells
#-----------------------------------------------------------------------
# Each unit records its cell, bounding box and terminals. A terminal is
# {net layer x1 y1 x2 y2}: a bar or pad in the cell's own coordinates
# that its drop may land on anywhere.
set units {}
set count 0

proc mos_unit {device fingers net_list} {
  global mos count
  set row [lsearch -exact $mos $device]
  lassign [lrange $mos $row+1 $row+4] model width length nf
  set cell u[incr count]
  set bbox [unit $cell sky130_fd_pr__$model \
    [list w [expr {$width / $nf}] l $length nf $fingers viagt 100]]
  set s [shapes $cell]
  set strips {}
  foreach layer {ndiffc pdiffc mvndiffc} {
    if {[dict exists $s $layer]} {set strips [dict get $s $layer]}
  }
  set xs [centers $strips 0]
  set top [extent $strips 3 max]
  set gate [extent [dict get $s polycont] 3 max]
  set ring {}
  foreach layer {psubdiffcont nsubdiffcont mvpsubdiffcont} {
    if {[dict exists $s $layer]} {set ring [extent [dict get $s $layer] 3 max]}
  }
  set gate [expr {$gate - 0.085}]
  set ring [expr {$ring - 0.085}]

  # drain and source bars on metal2 over alternate strips
  lassign $net_list drain gate_net source bulk
  set xl [lindex $bbox 0]
  set xr [lindex $bbox 2]
  set yd [expr {$top / 2.0}]
  set ys [expr {-$top / 2.0}]
  load $cell
  foreach x $xs index [lsearch -all $xs *] {
    set y [expr {$index % 2 ? $ys : $yd}]
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    via via1 $x $y
  }
  rect m2 $xl [expr {$yd - 0.25}] $xr [expr {$yd + 0.25}]
  rect m2 $xl [expr {$ys - 0.25}] $xr [expr {$ys + 0.25}]

  # gate bar on metal1 across the top contacts
  rect m1 $xl [expr {$gate - 0.115}] $xr [expr {$gate + 0.115}]
  save $cell
  return [list $cell $bbox [list \
    [list $drain    m2 $xl [expr {$yd - 0.25}] $xr [expr {$yd + 0.25}]] \
    [list $source   m2 $xl [expr {$ys - 0.25}] $xr [expr {$ys + 0.25}]] \
    [list $gate_net m1 $xl [expr {$gate - 0.115}] $xr [expr {$gate + 0.115}]] \
    [list $bulk     m1 [expr {[lindex $bbox 0] + 0.5}] [expr {$ring - 0.115}] \
                       [expr {[lindex $bbox 2] - 0.5}] [expr {$ring + 0.115}]]]]
}

proc res_unit {width length net_list} {
  global count
  set cell u[incr count]
  set bbox [unit $cell sky130_fd_pr__res_high_po_0p69 \
    [list w $width l $length viagt 100]]
  set s [shapes $cell]
  set pads [centers [dict get $s xpolycontact] 1]
  set ring [expr {[extent [dict get $s psubdiffcont] 3 max] - 0.085}]
  lassign $net_list low high
  set left  [expr {[lindex $bbox 0] - 0.5}]
  set right [expr {[lindex $bbox 2] + 0.5}]

  # pads reach their drops on metal2 stubs
  load $cell
  set terminals {}
  foreach y $pads net [list $low $high] {
    via via1 0 $y
    rect m2 $left [expr {$y - 0.25}] $right [expr {$y + 0.25}]
    lappend terminals [list $net m2 $left [expr {$y - 0.25}] $right [expr {$y + 0.25}]]
  }
  save $cell
  lappend terminals [list vss m1 -0.5 [expr {$ring - 0.115}] 0.5 [expr {$ring + 0.115}]]
  return [list $cell $bbox $terminals]
}

# The kit's deck flags any narrow metal that leaves a plate wider than
# 3 um, so the top plate's drop is itself 3.2 um wide and the bottom
# plate is reached through the generator's own metal4 strip.
proc mim_unit {width length net_list} {
  global count
  set cell u[incr count]
  set bbox [unit $cell sky130_fd_pr__cap_mim_m3_1 [list w $width l $length]]
  set s [shapes $cell]
  set plate [lindex [dict get $s mimcapcontact] 0]
  set strip [lindex [dict get $s via3] 0]
  lassign $net_list top bottom
  set xt [expr {[lindex $plate 0] + 2.0}]
  set xb [expr {([lindex $strip 0] + [lindex $strip 2]) / 2.0}]
  set yb [lindex $strip 3]
  return [list $cell $bbox [list \
    [list $top    m4 [lindex $plate 0] [lindex $plate 1] [lindex $plate 2] [lindex $plate 3] $xt 3.2] \
    [list $bottom m4 [expr {$xb - 0.2}] [expr {$yb - 0.4}] [expr {$xb + 0.2}] $yb $xb 0.4]]]
}

#-----------------------------------------------------------------------
# Units
#-----------------------------------------------------------------------
# Each unit's slot is widened where the unit is narrower than its
# metal3 columns. Entries of a row are {cell cx cy terminals first height}
# with cy relative to the row's bottom.
set placed {}

proc place {entry} {
  global placed x gap column
  lassign $entry cell bbox terminals
  lassign $bbox xl yb xr yt
  set columns [llength $terminals]
  set slot [expr {max($xr - $xl, $columns * $column + 0.4)}]
  set cx [expr {$x + $slot / 2.0 - ($xl + $xr) / 2.0}]
  set row [lindex $placed end]
  lappend row [list $cell $cx [expr {-$yb}] $terminals \
    [expr {$x + $slot / 2.0 - ($columns - 1) * $column / 2.0}] [expr {$yt - $yb}]]
  lset placed end $row
  set x [expr {$x + $slot + $gap}]
}

foreach groups $rows {
  lappend placed {}
  set x 0.0
  foreach group $groups {
    lassign $group first second
    set pattern [lindex $group end]
    if {[llength $group] == 2} {set second ""}
    if {[lsearch -exact $mos $first] >= 0} {
      set row [lsearch -exact $mos $first]
      set nf [lindex $mos $row+4]
      set parts [expr {[string length [string map {d ""} $pattern]] / ($second eq "" ? 1 : 2)}]
      set rail [expr {[string match p* [lindex $mos $row+1]] ? "vdd" : "vss"}]
      foreach letter [split $pattern ""] {
        switch $letter {
          d {place [mos_unit $first 1 [list $rail $rail $rail $rail]]}
          A {place [mos_unit $first [expr {$nf / $parts}] [dict get $nets $first]]}
          B {place [mos_unit $second [expr {$nf / $parts}] [dict get $nets $second]]}
        }
      }
    } elseif {[lsearch -exact $res $first] >= 0} {
      # series segments: the ends of segment k meet segment k+1 at DEVICE_k
      set chains {}
      foreach device [list $first $second] {
        if {$device eq ""} continue
        set row [lsearch -exact $res $device]
        lassign [lrange $res $row+1 $row+3] width length segments
        lassign [dict get $nets $device] end1 end2
        set chain {}
        for {set k 1} {$k <= $segments} {incr k} {
          set low  [expr {$k == 1 ? $end1 : "${device}_[expr {$k - 1}]"}]
          set high [expr {$k == $segments ? $end2 : "${device}_$k"}]
          lappend chain [res_unit $width [expr {$length / $segments}] [list $low $high]]
        }
        lappend chains $chain
      }
      for {set k 0} {$k < [llength [lindex $chains 0]]} {incr k} {
        foreach chain $chains {place [lindex $chain $k]}
      }
    } else {
      foreach device [list $first $second] {
        if {$device eq ""} continue
        set row [lsearch -exact $mim $device]
        lassign [lrange $mim $row+1 $row+2] width length
        place [mim_unit $width $length [dict get $nets $device]]
      }
    }
  }
}

#-----------------------------------------------------------------------
# Top cell: instances, drops and buses
#-----------------------------------------------------------------------
# Nets shared by several rows get a metal3 trunk left of the rows, and
# their buses in each row run out to it.
load shaper
set rows_of {}
foreach row $placed index [lsearch -all $placed *] {
  foreach p $row {
    foreach terminal [lindex $p 3] {
      set net [lindex $terminal 0]
      if {![dict exists $rows_of $net] || $index ni [dict get $rows_of $net]} {
        dict lappend rows_of $net $index
      }
    }
  }
}
# The logic nets of the servo's hold and reset take the outermost trunks,
# beyond the supply trunks, so that their edges reach no trunk of the
# ladder or the filter beside them.
set kinds {
  logic {trip_n trip trip_b ct ctb hold hold_n rst rst_b pwr pwr_b rst_n}
  rails {vss vdd}
}
set trunks {}
foreach pass {analog rails logic} {
  foreach net [dict keys $rows_of] {
    if {[llength [dict get $rows_of $net]] < 2} continue
    set kind analog
    dict for {name members} $kinds {if {$net in $members} {set kind $name}}
    if {$kind ne $pass} continue
    dict set trunks $net [expr {-2.0 - [dict size $trunks] * $column}]
  }
}

set y0 0.0
set taps {}
set ports_done {}
foreach row $placed {
  set height 0.0
  foreach p $row {set height [expr {max($height, [lindex $p 5])}]}
  set base [expr {$y0 + $height + $margin}]

  # drops and the span of each net
  set span {}
  set drops {}
  foreach p $row {
    lassign $p cell cx cy terminals first
    set cy [expr {$y0 + $cy}]
    box values [u $cx] [u $cy] [u $cx] [u $cy]
    getcell $cell child 0 0 parent [u $cx] [u $cy]
    set index 0
    foreach terminal $terminals {
      lassign $terminal net layer x1 y1 x2 y2 fixed wide
      set xc [expr {$fixed eq "" ? $first + $index * $column : $cx + $fixed}]
      set y [expr {$cy + ($y1 + $y2) / 2.0}]
      incr index
      # stretch a bar or pad to its column
      if {$layer in {m1 m2}} {
        rect $layer [expr {min($cx + $x1, $xc - 0.2)}] [expr {$cy + $y1}] \
                    [expr {max($cx + $x2, $xc + 0.2)}] [expr {$cy + $y2}]
      }
      # Via2 is kept off via1, because Magic does not stack them here.
      if {$layer eq "m1"} {
        rect m1 [expr {$xc - 0.2}] [expr {$y - 0.13}] [expr {$xc + 0.2}] [expr {$y + 0.13}]
        via via1 $xc $y
        rect m2 [expr {$xc - 0.2}] [expr {$y - 0.2}] [expr {$xc + 0.2}] [expr {$y + 0.7}]
        set y [expr {$y + 0.5}]
      }
      if {$layer in {m1 m2}} {via via2 $xc $y}
      lappend drops [list $net $layer $xc $y $wide]
      if {![dict exists $span $net]} {
        dict set span $net [list $xc $xc]
        if {[dict exists $trunks $net]} {dict set span $net [list [dict get $trunks $net] $xc]}
      }
      lassign [dict get $span $net] left right
      dict set span $net [list [expr {min($left, $xc)}] [expr {max($right, $xc)}]]
    }
  }

  # matched groups on one common span
  foreach group $alike {
    set members [lmap net $group {expr {[dict exists $span $net] ? $net : [continue]}}]
    if {[llength $members] < 2} continue
    set lefts [lmap net $members {lindex [dict get $span $net] 0}]
    set rights [lmap net $members {lindex [dict get $span $net] 1}]
    foreach net $members {
      dict set span $net [list [tcl::mathfunc::min {*}$lefts] [tcl::mathfunc::max {*}$rights]]
    }
  }

  # buses: left-edge packing of the net spans into tracks
  set tracks {}
  set track_of {}
  foreach net [lsort -command {apply {{a b} {
      global span rank
      set left_a [lindex [dict get $span $a] 0]
      set left_b [lindex [dict get $span $b] 0]
      if {$left_a == $left_b && [dict exists $rank $a] && [dict exists $rank $b]} {
        return [expr {[dict get $rank $a] - [dict get $rank $b]}]
      }
      expr {$left_a < $left_b ? -1 : 1}}}} \
      [dict keys $span]] {
    lassign [dict get $span $net] left right
    set chosen -1
    for {set t 0} {$t < [llength $tracks]} {incr t} {
      if {[lindex $tracks $t] < $left - 1.5} {set chosen $t; break}
    }
    if {$chosen < 0} {
      set chosen [llength $tracks]
      lappend tracks 0
    }
    lset tracks $chosen $right
    set yt [expr {$base + $chosen * $pitch}]
    dict set track_of $net $yt
    rect m2 [expr {$left - 0.25}] [expr {$yt - 0.25}] [expr {$right + 0.25}] [expr {$yt + 0.25}]
    if {[dict exists $trunks $net]} {dict lappend taps $net $yt}
  }

  foreach drop $drops {
    lassign $drop net layer xc y wide
    set yt [dict get $track_of $net]
    if {$layer eq "m4"} {
      rect m4 [expr {$xc - $wide / 2}] $y [expr {$xc + $wide / 2}] [expr {$yt + 0.3}]
      via via3 $xc $yt
      rect m3 [expr {$xc - 0.25}] [expr {$yt - 0.25}] [expr {$xc + 0.25}] [expr {$yt + 0.25}]
    } else {
      rect m3 [expr {$xc - 0.2}] [expr {$y - 0.2}] [expr {$xc + 0.2}] [expr {$yt + 0.2}]
    }
    via via2 $xc $yt
  }

  # ports and probed nets on their first bus
  foreach net [concat $ports $probes] {
    if {$net in $ports_done || ![dict exists $span $net]} continue
    lappend ports_done $net
    set left [lindex [dict get $span $net] 0]
    set yt [dict get $track_of $net]
    box values [u $left] [u [expr {$yt - 0.25}]] [u [expr {$left + 0.5}]] [u [expr {$yt + 0.25}]]
    label $net c metal2
    if {$net in $ports} {port make [expr {[lsearch -exact $ports $net] + 1}]}
  }
  set y0 [expr {$base + [llength $tracks] * $pitch + $aisle}]
}

# trunks
dict for {net xt} $trunks {
  set ys [dict get $taps $net]
  rect m3 [expr {$xt - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] \
          [expr {$xt + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
  foreach y $ys {via via2 $xt $y}
}

select top cell
lassign [lmap v [box values] {expr {$v / 200.0}}] left bottom right top
save shaper
gds write shaper.gds
puts "shaper: [llength [concat {*}$placed]] units in [llength $placed] rows,\
  [dict size $trunks] trunks, [format %.1f [expr {$right - $left}]] x [format %.1f [expr {$top - $bottom}]] um"
quit -noprompt
