# row of the kit's sg13g2_stdcell, in um, measured from sg13g2_stdcell.gds
namespace eval row {
    variable site_width 0.48
    variable height 3.78
    variable rail_width 0.44

    # substrate tap under VSS and well tap under VDD
    variable subtap_bottom -0.15
    variable subtap_top 0.15
    variable subtap_psd_bottom -0.18
    variable subtap_psd_top 0.18
    variable welltap_bottom 3.63
    variable welltap_top 3.93

    # wells and implant, overhanging both cell edges
    variable nwell_bottom 1.75
    variable nwell_top 4.17
    variable nwell_overhang 0.24
    variable psd_bottom 1.76
    variable psd_top 3.60
    variable psd_overhang 0.07

    # rail contacts
    variable rail_cont_pitch 0.48
    variable rail_cont_first 0.16
    variable cont_size 0.16

    # signal pins sit on the 0.42 um metal1 grid counted from the bottom edge
    variable pin_pitch 0.42

    variable gate_length 0.13
    variable least_width 0.30
}
