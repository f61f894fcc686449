* two rows of five pixels on five columns, each column with the planned load

.subckt line n1 n2 n3 n4 n5 b1 b2 b3 b4 b5 o1 o2 o3 o4 o5 sel vgv vgh avdd
X1 n1 n1 n1 sel o1 vgv vgh 0 avdd 0 b1 pixel
X2 n2 n1 n2 sel o2 vgv vgh 0 avdd 0 b2 pixel
X3 n3 n2 n3 sel o3 vgv vgh 0 avdd 0 b3 pixel
X4 n4 n3 n4 sel o4 vgv vgh 0 avdd 0 b4 pixel
X5 n5 n4 n5 sel o5 vgv vgh 0 avdd 0 b5 pixel
.ends line

* The second row holds the columns while the first is deselected. Without it
* the 2 uA sinks pull the columns below ground and NSEL conducts with SEL low.
.subckt row n1 n2 n3 n4 n5 b1 b2 b3 b4 b5 m1 m2 m3 m4 m5 c1 c2 c3 c4 c5 o3
+ sel rest vgv vgh avdd
Xfirst n1 n2 n3 n4 n5 b1 b2 b3 b4 b5 o1 o2 o3 o4 o5 sel vgv vgh avdd line
Xsecond m1 m2 m3 m4 m5 c1 c2 c3 c4 c5 o1 o2 o3 o4 o5 rest vgv vgh avdd line
C1 o1 0 1p
C2 o2 0 1p
C3 o3 0 1p
C4 o4 0 1p
C5 o5 0 1p
I1 o1 0 2u
I2 o2 0 2u
I3 o3 0 2u
I4 o4 0 2u
I5 o5 0 2u
.ends row

* light as an ideal sink on each node
.subckt sinkrow n3 b3 o3 sel rest vgv vgh avdd light=1p
Xrow n1 n2 n3 n4 n5 b1 b2 b3 b4 b5 m1 m2 m3 m4 m5 c1 c2 c3 c4 c5 o3
+ sel rest vgv vgh avdd row
I1 n1 0 {light}
I2 n2 0 {light}
I3 n3 0 {light}
I4 n4 0 {light}
I5 n5 0 {light}
I6 m1 0 {light}
I7 m2 0 {light}
I8 m3 0 {light}
I9 m4 0 {light}
I10 m5 0 {light}
.ends sinkrow

* light drawn from each floating base
.subckt baserow n3 b3 o3 sel rest vgv vgh avdd drive=1p
Xrow n1 n2 n3 n4 n5 b1 b2 b3 b4 b5 m1 m2 m3 m4 m5 c1 c2 c3 c4 c5 o3
+ sel rest vgv vgh avdd row
I1 b1 0 {drive}
I2 b2 0 {drive}
I3 b3 0 {drive}
I4 b4 0 {drive}
I5 b5 0 {drive}
I6 c1 0 {drive}
I7 c2 0 {drive}
I8 c3 0 {drive}
I9 c4 0 {drive}
I10 c5 0 {drive}
.ends baserow
