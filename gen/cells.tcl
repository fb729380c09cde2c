# cell, family and drive
set chl::cells {
    chl_dlhq_x1 {latch 1}
}
