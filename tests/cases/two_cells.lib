library (two_cells) {
  time_unit : "1ns";
  cell (chl_dlhq_x1) {
    area : 21.773;
  }
  cell (chl_ckmux2_x1) {
    area : 18.144;
  }
}
