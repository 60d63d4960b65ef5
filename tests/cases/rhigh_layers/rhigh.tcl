random seed 1
drc off
units microns
load rtest
box 0 0 0 0
magic::gencell sg13g2::rhigh XR1 w 4 l 3.6 bar 0
save rtest
gds write rtest.gds
quit -noprompt
