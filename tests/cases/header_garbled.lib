/* Header cut short, with an attribute missing its value */
library ("garbled_case") {
    time_unit : "1ns";
    voltage_unit : ;
    capacitive_load_unit (1.0, "pf"
    default_operating_conditions : "typical";
