* SCIRA DAC array weights: array and sources

* TOP driven, every other terminal held at 0 V by its own source, so each
* source's current is that terminal's capacitance to TOP
xdac top b8 b7 b6 b5 b4 b3 b2 b1 b0 vref vss scira_cdac
vtop top 0 dc 0 ac 1
vb8 b8 0 0
vb7 b7 0 0
vb6 b6 0 0
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vdummy vref 0 0
vvss vss 0 0
