library ("made_up") {
    leakage_power_unit : "1nW";
    nom_voltage : 2.0000000000;
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.75;
        cell_leakage_power : 4.0000000000;
    }
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.0;
        cell_leakage_power : 30.000000000;
    }
}
