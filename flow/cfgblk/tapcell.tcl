# LU.a and LU.b allow 20 um from any device to its tie. Every kit and cureg row cell already ties
# its wells under the rails, so the tap slices add ties at that pitch and take no part in latch-up.
tapcell -distance 20 -tapcell_master cureg_tap_1
