# cell, family and drive
set chl::cells {
    chl_dlhq_x1 {latch 1}
    chl_ckmux2_x1 {ckmux 1}
    chl_icg_x1 {icg 1}
    chl_detff_x1 {detff 1}
}
