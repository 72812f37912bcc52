/* Hand-written test library with made-up tables, not a characterised one */
library ("amber_hand_tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0000000000, "pf");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0100000000, 0.5000000000");
        index_2 ("0.0005000000, 0.1000000000");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1 ("0.0100000000, 1.5000000000");
        index_2 ("0.0000000000, 0.5000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values ("0.0000000000, 0.0083333333, 0.0166666670", \
            "0.0000000000, 1.2500000000, 2.5000000000");
    }
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.8000000000);
    voltage_map ("VPWR", 1.8000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;

    cell ("amber_inv_1") {
        area : 3.7536000000;
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0023000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_2_2") {
                    values ("0.0200000000, 0.6000000000", \
                        "0.1200000000, 0.7500000000");
                }
                rise_transition ("del_2_2") {
                    values ("0.0200000000, 1.0000000000", \
                        "0.1500000000, 1.0500000000");
                }
                cell_fall ("del_2_2") {
                    values ("0.0150000000, 0.4000000000", \
                        "0.0900000000, 0.5000000000");
                }
                fall_transition ("del_2_2") {
                    values ("0.0150000000, 0.6000000000", \
                        "0.1200000000, 0.6500000000");
                }
            }
        }
    }

    cell ("amber_inv_4") {
        area : 6.2560000000;
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0090000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_2_2") {
                    values ("0.0150000000, 0.1700000000", \
                        "0.1000000000, 0.2800000000");
                }
                rise_transition ("del_2_2") {
                    values ("0.0150000000, 0.2600000000", \
                        "0.1200000000, 0.3200000000");
                }
                cell_fall ("del_2_2") {
                    values ("0.0120000000, 0.1100000000", \
                        "0.0800000000, 0.2000000000");
                }
                fall_transition ("del_2_2") {
                    values ("0.0120000000, 0.1600000000", \
                        "0.1000000000, 0.2100000000");
                }
            }
        }
    }

    cell ("amber_nand2_1") {
        area : 3.7536000000;
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0024000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0024000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_2_2") {
                    values ("0.0220000000, 0.6200000000", \
                        "0.1300000000, 0.7800000000");
                }
                rise_transition ("del_2_2") {
                    values ("0.0220000000, 1.0200000000", \
                        "0.1600000000, 1.0800000000");
                }
                cell_fall ("del_2_2") {
                    values ("0.0250000000, 0.7000000000", \
                        "0.1400000000, 0.8200000000");
                }
                fall_transition ("del_2_2") {
                    values ("0.0250000000, 1.1000000000", \
                        "0.1800000000, 1.1500000000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_2_2") {
                    values ("0.0240000000, 0.6400000000", \
                        "0.1350000000, 0.8000000000");
                }
                rise_transition ("del_2_2") {
                    values ("0.0240000000, 1.0300000000", \
                        "0.1650000000, 1.0900000000");
                }
                cell_fall ("del_2_2") {
                    values ("0.0200000000, 0.6500000000", \
                        "0.1300000000, 0.7700000000");
                }
                fall_transition ("del_2_2") {
                    values ("0.0200000000, 1.0000000000", \
                        "0.1700000000, 1.0500000000");
                }
            }
        }
    }
}
