library ("nokit__tt") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    voltage_map("VPWR", 1.8);
    voltage_map("VGND", 0.0);
    lu_table_template ("del_usual") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.1");
        index_2("0.001, 0.01, 0.1");
    }
    lu_table_template ("del_swapped") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1("0.001, 0.01, 0.1");
        index_2("0.01, 0.1");
    }
    lu_table_template ("del_time") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.1");
        index_2("0.001, 0.01, 0.1");
    }
    lu_table_template ("del_twice") {
        variable_1 : "input_net_transition";
        variable_2 : "input_net_transition";
        index_1("0.01, 0.1");
        index_2("0.02, 0.2");
    }
    lu_table_template ("del_third") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        variable_3 : "related_out_total_output_net_capacitance";
        index_1("0.01, 0.1");
        index_2("0.001, 0.01, 0.1");
    }
    lu_table_template ("del_one") {
        variable_1 : "input_net_transition";
        index_1("0.01, 0.1");
    }
    lu_table_template ("del_no_index_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.1");
    }
    lu_table_template ("vio_usual") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("0.01, 0.5");
        index_2("0.01, 0.5, 1.5");
    }
    lu_table_template ("vio_swapped") {
        variable_1 : "constrained_pin_transition";
        variable_2 : "related_pin_transition";
        index_1("0.01, 0.5, 1.5");
        index_2("0.01, 0.5");
    }
    lu_table_template ("constraint_3") {
        variable_1 : "related_pin_transition";
        index_1("0.01, 0.5, 1.5");
    }
    cell ("nokit__usual") {
        area : 1.0;
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_usual") {
                    values("1.0, 2.0, 3.0", "4.0, 5.0, 6.0");
                }
                rise_transition ("del_usual") {
                    index_2("0.002, 0.02, 0.2");
                    values("11.0, 12.0, 13.0", "14.0, 15.0, 16.0");
                }
            }
        }
    }
    cell ("nokit__swapped") {
        area : 1.0;
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_swapped") {
                    values("1.0, 4.0", "2.0, 5.0", "3.0, 6.0");
                }
                rise_transition ("del_swapped") {
                    index_1("0.002, 0.02, 0.2");
                    values("11.0, 14.0", "12.0, 15.0", "13.0, 16.0");
                }
            }
        }
    }
    cell ("nokit__other_variable") {
        area : 1.0;
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_time") {
                    values("1.0, 2.0, 3.0", "4.0, 5.0, 6.0");
                }
            }
        }
    }
    cell ("nokit__variable_twice") {
        area : 1.0;
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_twice") {
                    values("1.0, 2.0", "3.0, 4.0");
                }
            }
        }
    }
    cell ("nokit__third_variable") {
        area : 1.0;
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_third") {
                    values("1.0, 2.0, 3.0", "4.0, 5.0, 6.0");
                }
            }
        }
    }
    cell ("nokit__missing_template") {
        area : 1.0;
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_missing") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01, 0.1");
                    values("1.0, 2.0, 3.0", "4.0, 5.0, 6.0");
                }
            }
        }
    }
    cell ("nokit__one_delay_variable") {
        area : 1.0;
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_fall ("del_one") {
                    values("1.0, 2.0");
                }
            }
        }
    }
    cell ("nokit__constraint_on_delay") {
        area : 1.0;
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("del_usual") {
                    values("1.0, 2.0, 3.0", "4.0, 5.0, 6.0");
                }
            }
        }
    }
    cell ("nokit__delay_on_constraint") {
        area : 1.0;
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                fall_transition ("vio_usual") {
                    values("1.0, 2.0, 3.0", "4.0, 5.0, 6.0");
                }
            }
        }
    }
    cell ("nokit__missing_index") {
        area : 1.0;
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_no_index_2") {
                    values("1.0, 2.0");
                }
            }
        }
    }
    cell ("nokit__indexed_scalar") {
        area : 1.0;
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("scalar") {
                    index_1("0.01, 0.1");
                    values("1.0, 2.0");
                }
            }
        }
    }
    cell ("nokit__constraints") {
        area : 1.0;
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_usual") {
                    values("1.0, 2.0, 3.0", "4.0, 5.0, 6.0");
                }
                fall_constraint ("vio_swapped") {
                    values("1.0, 4.0", "2.0, 5.0", "3.0, 6.0");
                }
            }
            timing () {
                related_pin : "D";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_3") {
                    values("0.1, 0.2, 0.3");
                }
                fall_constraint ("constraint_3") {
                    index_1("0.02, 0.6, 1.6");
                    values("0.4, 0.5, 0.6");
                }
            }
        }
    }
    cell ("nokit__constraint_twice") {
        area : 1.0;
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                fall_constraint ("vio_repeated") {
                    values("1.0, 2.0", "3.0, 4.0");
                }
            }
        }
    }
    lu_table_template ("vio_repeated") {
        variable_1 : "constrained_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("0.01, 0.5");
        index_2("0.02, 0.6");
    }
    cell ("nokit__template_twice") {
        area : 1.0;
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_again") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01");
                    values("1.0, 2.0", "3.0, 4.0");
                }
            }
        }
    }
    lu_table_template ("del_again") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }
    lu_table_template ("del_again") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
    }
    cell ("nokit__third_index") {
        area : 1.0;
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_usual") {
                    index_3("0.001, 0.01");
                    values("1.0, 2.0, 3.0", "4.0, 5.0, 6.0");
                }
            }
        }
    }
    lu_table_template ("del_no_variables") {
        index_1("0.01, 0.1");
        index_2("0.001, 0.01");
    }
    cell ("nokit__no_variables") {
        area : 1.0;
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("del_no_variables") {
                    values("1.0, 2.0", "3.0, 4.0");
                }
            }
        }
    }
}
