load kit_devices
box 0 0 0 0
magic::gencell sg13g2::sg13_lv_nmos input w 5 l 1 nf 1 guard 1

# The generator takes w per finger, so the dict's w 3.0 over nf 2 is drawn as w 1.5.
box 20um 0 20um 0
magic::gencell sg13g2::sg13_lv_pmos mirror w 1.5 l 0.5 nf 2 guard 1

select top cell
gds write kit_devices.gds
quit -noprompt
