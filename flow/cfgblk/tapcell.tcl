# Every kit and cureg row cell ties its own wells under the rails, within LU.a and LU.b of its
# devices, so the tap slices take no part in latch-up. They sit 50 um apart in each row (a
# checkerboard at 25 um) to leave room for the 41.76 um TFF slice between two of them.
tapcell -distance 25 -tapcell_master cureg_tap_1
