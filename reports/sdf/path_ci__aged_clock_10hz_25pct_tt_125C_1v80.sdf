(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "path_ci")
 (VENDOR "Parallax")
 (PROGRAM "STA")
 (VERSION "3.1.0")
 (DIVIDER /)
 (VOLTAGE 1.800::1.800)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 125.000::125.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "path_ci")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT in u1/A (0.000000::0.000000))
    (INTERCONNECT u1/Y u2/A (0.000000::0.000000))
    (INTERCONNECT u1/Y l1/A (0.000000::0.000000))
    (INTERCONNECT u2/Y u3/A (0.000000::0.000000))
    (INTERCONNECT u3/Y u4/B (0.000000::0.000000))
    (INTERCONNECT u3/Y l2/A (0.000000::0.000000))
    (INTERCONNECT u3/Y l3/A (0.000000::0.000000))
    (INTERCONNECT u4/Y u5/C (0.000000::0.000000))
    (INTERCONNECT u5/Y u6/A (0.000000::0.000000))
    (INTERCONNECT u5/Y l4/B (0.000000::0.000000))
    (INTERCONNECT u6/Y u7/A (0.000000::0.000000))
    (INTERCONNECT u7/Z u8/A (0.000000::0.000000))
    (INTERCONNECT u8/Y out (0.000000::0.000000))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_1")
  (INSTANCE l1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.014568::0.014568) (0.014695::0.014695))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_1")
  (INSTANCE l2)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.014220::0.014220) (0.014813::0.014813))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nand3_1")
  (INSTANCE l3)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.018992::0.018992) (0.031252::0.031252))
    (IOPATH B Y (0.000000::0.000000))
    (IOPATH C Y (0.000000::0.000000))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nand3_1")
  (INSTANCE l4)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.000000::0.000000))
    (IOPATH B Y (0.033265::0.033265) (0.037843::0.037843))
    (IOPATH C Y (0.000000::0.000000))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_1")
  (INSTANCE u1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.061059::0.061059) (0.052568::0.052568))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nand3_1")
  (INSTANCE u2)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.034854::0.034854) (0.053968::0.053968))
    (IOPATH B Y (0.000000::0.000000))
    (IOPATH C Y (0.000000::0.000000))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_1")
  (INSTANCE u3)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.057316::0.057316) (0.041024::0.041024))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nand3_1")
  (INSTANCE u4)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.000000::0.000000))
    (IOPATH B Y (0.039054::0.039054) (0.061010::0.061010))
    (IOPATH C Y (0.000000::0.000000))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nand3_1")
  (INSTANCE u5)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.000000::0.000000))
    (IOPATH B Y (0.000000::0.000000))
    (IOPATH C Y (0.058014::0.058014) (0.079555::0.079555))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_1")
  (INSTANCE u6)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.032104::0.032104) (0.026026::0.026026))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__ebufn_2")
  (INSTANCE u7)
  (DELAY
   (ABSOLUTE
    (IOPATH A Z (0.073359::0.073359) (0.078938::0.078938))
    (IOPATH TE_B Z (0.000000::0.000000))
    (IOPATH TE_B Z () (0.000000::0.000000))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_1")
  (INSTANCE u8)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.041465::0.041465) (0.037656::0.037656))
   )
  )
 )
)
