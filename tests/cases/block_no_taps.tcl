read_lef tech.lef
tapcell -distance 14.95
global_placement
