/* ----------------------------------------------------------------------
   senses.lib    Timing groups told apart only by timing_sense
   ---------------------------------------------------------------------- */
library ("kwsenses") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");

    cell ("kw_xnor") {
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!(A^B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("del_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.11, 0.12", "0.13, 0.14");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("del_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.21, 0.22", "0.23, 0.24");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                cell_rise ("del_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.31, 0.32", "0.33, 0.34");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                cell_rise ("del_2_2") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("0.41, 0.42", "0.43, 0.44");
                }
            }
        }
    }
}
