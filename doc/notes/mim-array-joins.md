# Joining the MIM array

The first flying_cap placed the generator's array of 11 by 5 units with bconnect and tconnect set and labelled its ports on the array. LVS found 11 groups of capacitors on separate nets. The generator joins the units of one column only: the top plates through metal4 stubs between rows, and with bconnect the bottom plates through their metal4 tabs. With bconnect the tabs of a column also form one metal4 bar beside the next column's top plate, so the columns can't be joined on metal4 across the gaps.

Fix: the array is generated with bconnect off. Metal3 bridges across every gap join the bottom plates, and a metal4 line along each gap between rows joins the columns' stubs, 0.36 um clear of the tabs, which end short of the gaps. The line must start inside the first column's top plate: started at the middle of the first metal3 plate, it missed the first column's stub, which sits at the middle of the top plate, about 0.7 um further left.

The draw procedure extent in layout/draw.tcl looks at a box of 200 um around a cell's origin and clipped the 367 um array. flying_cap.tcl measures the array with a box of its own.
