# First DRC and LVS of the drawn core

The first run of `signoff run signoff/wadosc_core.toml --only drc,lvs` on the drawn core found five kinds of DRC error and one LVS mismatch.

The single-cut via stacks of the kit's via_stack PCell leave landing pads of 0.29 by 0.2 um on the layers between their ends, below the minimum metal area (M2.d, M3.d and M4.d, 0.144 um2). Where no wire ran on such a layer, the pad stood alone. Every stack now gets a 0.4 um square on Metal2 to Metal4 between its ends.

The source strap of the rail pull-down was drawn at the contact position of a wider device. The 0.3/0.13 um NMOS has its source contact at 0.58 um from its origin, so the strap missed it, left the source open (LVS) and sat 0.07 um from the contact's own Metal1 (M1.b, M1.d). The strap now sits on the contact.

After both fixes DRC and LVS passed.
