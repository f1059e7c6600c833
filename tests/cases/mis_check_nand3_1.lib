library ("zulu_drift__fresh_tt_125C_1v80") {
    define ("zd_mis_partner", "timing", "string") ;
    define ("zd_mis_slew", "timing", "string") ;
    define ("zd_mis_loads", "timing", "string") ;
    define ("zd_mis_rise_kind", "timing", "string") ;
    define ("zd_mis_rise_skews", "timing", "string") ;
    define ("zd_mis_rise_ratios", "timing", "string") ;
    define ("zd_mis_rise_scaled_pin", "timing", "string") ;
    define ("zd_mis_fall_kind", "timing", "string") ;
    define ("zd_mis_fall_skews", "timing", "string") ;
    define ("zd_mis_fall_ratios", "timing", "string") ;
    define ("zd_mis_fall_scaled_pin", "timing", "string") ;

    cell ("sky130_fd_sc_hd__nand3_1") {
        pin ("A") {
            direction : "input" ;
        }
        pin ("B") {
            direction : "input" ;
        }
        pin ("C") {
            direction : "input" ;
        }
        pin ("Y") {
            direction : "output" ;
            function : "(!A+!B)+!C" ;
            timing () {
                related_pin : "A" ;
                timing_sense : "negative_unate" ;
                timing_type : "combinational" ;
                zd_mis_partner : "C" ;
                zd_mis_slew : "0.1" ;
                zd_mis_loads : "0.001, 0.01, 0.1" ;
                zd_mis_rise_kind : "parallel" ;
                zd_mis_rise_skews : "0, 0.02, 0.04" ;
                zd_mis_rise_ratios : "0.6 0.7 0.55, 0.8 0.85 0.6, 1 0.95 0.7" ;
                zd_mis_rise_scaled_pin : "A" ;
                zd_mis_fall_kind : "series" ;
                zd_mis_fall_skews : "-0.04, -0.02, 0" ;
                zd_mis_fall_ratios : "1 1.1 1.3, 1.2 1.4 1.5, 2 2.6 3.2" ;
                zd_mis_fall_scaled_pin : "A" ;
                cell_fall ("del_1_2_3") {
                    index_1 ("0.1, 0.2") ;
                    index_2 ("0.001, 0.01, 0.1") ;
                    values ("0.02, 0.04, 0.2", \
                            "0.03, 0.05, 0.3") ;
                }
                cell_rise ("del_1_2_3") {
                    index_1 ("0.1, 0.2") ;
                    index_2 ("0.001, 0.01, 0.1") ;
                    values ("0.03, 0.05, 0.25", \
                            "0.04, 0.06, 0.35") ;
                }
            }
            timing () {
                related_pin : "B" ;
                timing_sense : "negative_unate" ;
                timing_type : "combinational" ;
                cell_fall ("del_1_2_3") {
                    index_1 ("0.1, 0.2") ;
                    index_2 ("0.001, 0.01, 0.1") ;
                    values ("0.02, 0.04, 0.2", \
                            "0.03, 0.05, 0.3") ;
                }
            }
            timing () {
                related_pin : "C" ;
                timing_sense : "negative_unate" ;
                timing_type : "combinational" ;
                zd_mis_partner : "A" ;
                zd_mis_slew : "0.1" ;
                zd_mis_loads : "0.001, 0.01, 0.1" ;
                zd_mis_rise_kind : "parallel" ;
                zd_mis_rise_skews : "0, 0.04" ;
                zd_mis_rise_ratios : "0.5 0.6 0.5, 1 1 0.8" ;
                zd_mis_rise_scaled_pin : "C" ;
                zd_mis_fall_kind : "series" ;
                zd_mis_fall_skews : "-0.04, 0" ;
                zd_mis_fall_ratios : "0.95 0.97 0.99, 1.3 1.1 1.01" ;
                zd_mis_fall_scaled_pin : "C" ;
                cell_fall ("del_1_2_3") {
                    index_1 ("0.1, 0.2") ;
                    index_2 ("0.001, 0.01, 0.1") ;
                    values ("0.025, 0.045, 0.21", \
                            "0.035, 0.055, 0.31") ;
                }
                cell_rise ("del_1_2_3") {
                    index_1 ("0.1, 0.2") ;
                    index_2 ("0.001, 0.01, 0.1") ;
                    values ("0.035, 0.055, 0.26", \
                            "0.045, 0.065, 0.36") ;
                }
            }
        }
    }
}
