VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN merge_pair ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 2300 2380 ) ;
COMPONENTS 2 ;
    - tap bu_tap + FIXED ( 0 0 ) N ;
    - inverter bu_inv_1 + PLACED ( 920 0 ) N ;
    - inverter bu_inv_1 + PLACED ( 920 0 N
