/* Small library header with picosecond, femtofarad and millivolt units */
library ("units_case") {
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1mV";
    current_unit : "1uA";
    leakage_power_unit : "1pW";
    pulling_resistance_unit : "1ohm";
    capacitive_load_unit (1, "ff");
    default_operating_conditions : "slow_hot";
    operating_conditions ("fast_cold") {
        process : 0.9;
        voltage : 1900;
        temperature : -40;
    }
    operating_conditions ("slow_hot") {
        process : 1.1;
        voltage : 1500;
        temperature : 125;
    }
    nom_process : 1.1;
    nom_voltage : 1500;
    nom_temperature : 125;
    voltage_map ("VPWR", 1500);
    voltage_map ("VGND", 0);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 10;
    slew_lower_threshold_pct_fall : 10;
    slew_upper_threshold_pct_rise : 90;
    slew_upper_threshold_pct_fall : 90;
    slew_derate_from_library : 0.5;

    /* cell ("not_a_cell") { } */
    cell ("sky130_fd_sc_hd__inv_1") {
        cell_footprint : "brace } in a string";
        area : 99.0;
        /* closing brace } in a comment */
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pin ("A") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
