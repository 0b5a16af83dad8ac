library ("nokit__tt") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    voltage_map("VPWR", 1.8);
    voltage_map("VGND", 0.0);
    cell ("nokit__ff") {
        area : 1.0;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
    cell ("nokit__latch") {
        area : 1.0;
        latch ("IQ", "IQ_N") {
            enable : "GATE";
            data_in : "D";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
    cell ("nokit__ff_bank") {
        area : 1.0;
        ff_bank ("IQ", "IQ_N", 2) {
            clocked_on : "CLK";
            next_state : "D";
        }
    }
    cell ("nokit__latch_bank") {
        area : 1.0;
        latch_bank ("IQ", "IQ_N", 2) {
            enable : "GATE";
            data_in : "D";
        }
    }
    cell ("nokit__statetable") {
        area : 1.0;
        statetable ("D CLK", "IQ") {
            table : "H R : - : H, L R : - : L";
        }
    }
    cell ("nokit__and") {
        area : 1.0;
        pin ("Y") {
            direction : "output";
            function : "A&B";
        }
    }
    cell ("nokit__dff") {
        area : 25.0;
        ff ("IQ","IQ_N") {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            clock : "true";
            direction : "input";
        }
        pin ("D") {
            clock : "false";
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
        pin ("RESET_B") {
            clock : "false";
            direction : "input";
        }
    }
    cell ("nokit__dff_twice") {
        area : 1.0;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        ff ("IQ2","IQ2_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
    }
    cell ("nokit__dff_clear_preset_var") {
        area : 1.0;
        ff ("IQ","IQ_N") {
            clear : "!RESET_B";
            clear_preset_var1 : "H";
            clocked_on : "CLK";
            next_state : "D";
            preset : "!SET_B";
        }
    }
    cell ("nokit__dff_one_name") {
        area : 1.0;
        ff ("IQ") {
            clocked_on : "CLK";
            next_state : "D";
        }
    }
    cell ("nokit__dff_no_clock") {
        area : 1.0;
        ff ("IQ","IQ_N") {
            next_state : "D";
        }
    }
    cell ("nokit__dff_clock_twice") {
        area : 1.0;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            clocked_on : "CLK_N";
            next_state : "D";
        }
    }
    cell ("nokit__clock_maybe") {
        area : 1.0;
        pin ("CLK") {
            clock : "maybe";
            direction : "input";
        }
    }
}
