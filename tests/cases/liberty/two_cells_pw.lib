library ("two_cells") {
    leakage_power_unit : "1pW";
    nom_voltage : 2.0000000000;
    cell ("sky130_fd_sc_hd__inv_1") {
        leakage_power () {
            value : 9.0000000000;
            when : "A";
        }
        cell_leakage_power : 1.0000000000;
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        cell_leakage_power : 4.0000000000;
    }
}
