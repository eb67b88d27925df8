(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "resistor_a")
 (PROGRAM "polar dcalc")
 (DIVIDER /)
 (TIMESCALE 1ps)
 (CELL
  (CELLTYPE "resistor_a")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT drv/X s1/CLK (0.138::0.138) (0.161::0.161))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__clkbuf_8")
  (INSTANCE drv)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (124.743::124.743) (99.543::99.543))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dfrtp_4")
  (INSTANCE s1)
  (DELAY
   (ABSOLUTE
    (IOPATH (posedge CLK) Q (371.209::371.209) (467.545::467.545))
   )
  )
 )
)
