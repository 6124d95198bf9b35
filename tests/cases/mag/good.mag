magic
tech sky130A
magscale 1 2
timestamp 1798075340
<< checkpaint >>
rect -1000 -1000 1000 1000
<< nwell >>
rect 0 100 200 220
<< metal2 >>
rect 0 40 200 60
<< via1 >>
rect 150 37 176 63
<< labels >>
rlabel metal2 90 45 100 55 0 rst
flabel metal2 s 20 45 30 55 0 FreeSans 80 0 0 0 stub
<< end >>
