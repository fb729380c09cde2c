# design rules that the generator draws to, in um. Names follow the ruleset
# of the kit's Magic Tcl where it has one; the rule of the kit's DRC deck
# stands beside each value.
namespace eval rule {
    variable contact_size 0.16        ;# Cnt.a
    variable contact_spacing 0.18     ;# Cnt.b
    variable diff_surround 0.07       ;# Cnt.c
    variable poly_surround 0.07       ;# Cnt.d
    variable metal_surround 0.05      ;# M1.c1, the end cap over a contact
    variable metal_width 0.16         ;# M1.a
    variable metal_spacing 0.18       ;# M1.b
    variable metal_area 0.09          ;# M1.d
    variable diff_spacing 0.21        ;# Act.b
    variable poly_spacing 0.18        ;# Gat.b
    variable gate_extension 0.18      ;# Gat.c
    variable diff_poly_space 0.07     ;# Gat.d

    # both measured to the contact's centre
    variable gate_to_diffcont 0.19    ;# Cnt.f, 0.11 to the contact's edge
    variable gate_to_polycont 0.22    ;# Cnt.e, 0.14 from the contact's edge to Activ

    variable sub_surround 0.31        ;# NW.d, NWell to NMOS Activ
    variable implant_gate_space 0.30  ;# pSD.i and pSD.j
    variable via_size 0.19            ;# V1.a
    variable via_metal_surround 0.01  ;# V1.c
    variable via_metal_endcap 0.05    ;# V1.c1
    variable via_spacing 0.22         ;# V1.b
    variable metal2_width 0.20        ;# M2.a
    variable metal2_spacing 0.21      ;# M2.b
    variable metal2_via_surround 0.005 ;# M2.c
    variable metal2_via_endcap 0.05   ;# M2.c1
}
