# Yield margins on the kit's Magic DRC rules, sourced by the checkers

# rule                           kind       kit    margin  what
set margin_rules {
    diff/tap.3                       spacing    0.27   0.02  {diffusion to diffusion}
    diff/tap.9                       spacing    0.34   0.02  {n-diffusion to n-well}
    diff/tap.11                      spacing    0.13   0.02  {p-tap to n-well}
    diff/tap.15a                     spacing    0.30   0.02  {thick-oxide diffusion to diffusion}
    diff/tap.15b                     spacing    0.37   0.02  {thick-oxide n-diffusion to p-tap}
    {diff/tap.20 + diff/tap.17,19}   spacing    0.76   0.02  {thick-oxide diffusion in n-well to p-tap}
    {diff/tap.23 + diff/tap.22}      spacing    0.36   0.02  {thin-oxide to thick-oxide diffusion}
    diff/tap.8                       enclosure  0.18   0.01  {n-well enclosure of p-diffusion}
    diff/tap.10                      enclosure  0.18   0.01  {n-well enclosure of n-tap}
    diff/tap.17                      enclosure  0.33   0.01  {n-well enclosure of thick-oxide p-diffusion}
    diff/tap.19                      enclosure  0.33   0.01  {n-well enclosure of thick-oxide n-tap}
    poly.2                           spacing    0.21   0.02  {poly to poly}
    poly.4                           spacing    0.075  0.02  {poly to diffusion}
    poly.5                           spacing    0.055  0.02  {poly to tap}
    poly.6                           spacing    0.30   0.02  {butting tap to gate}
    poly.9                           spacing    0.48   0.02  {poly resistor to diffusion and poly}
    licon.2                          spacing    0.17   0.02  {contact to contact}
    licon.5b                         spacing    0.06   0.02  {tap contact to butting diffusion}
    {licon.9 + psdm.5a}              spacing    0.235  0.02  {gate contact to p-diffusion}
    licon.10                         spacing    0.25   0.02  {diffusion contact to varactor gate}
    licon.11                         spacing    0.05   0.02  {diffusion contact to standard-cell gate}
    licon.14                         spacing    0.19   0.02  {gate contact to diffusion}
    licon.5a                         enclosure  0.04   0.01  {diffusion enclosure of contact}
    licon.5c                         enclosure  0.06   0.01  {diffusion enclosure of contact, one direction}
    licon.7                          enclosure  0.12   0.01  {tap enclosure of contact, one direction}
    licon.8                          enclosure  0.05   0.01  {poly enclosure of gate contact}
    licon.8a                         enclosure  0.08   0.01  {poly enclosure of gate contact, one direction}
    li.3                             spacing    0.17   0.02  {li1 to li1}
    li.c2                            spacing    0.14   0.02  {contact to li1, core rule}
    li.5                             enclosure  0.08   0.01  {li1 enclosure of contact, one direction}
    mcon.2                           spacing    0.19   0.02  {mcon to mcon}
    met1.2                           spacing    0.14   0.02  {met1 to met1}
    met1.3a                          spacing    0.28   0.02  {met1 near wide met1}
    met1.3b                          spacing    0.28   0.02  {met1 wider than 3 um to met1}
    met1.4                           enclosure  0.03   0.01  {met1 enclosure of mcon}
    met1.5                           enclosure  0.06   0.01  {met1 enclosure of mcon, one direction}
}

# Kit sizes that the checkers read and never raise
# rule      kit    what
set kit_sizes {
    licon.1    0.17   {licon size}
    mcon.1     0.17   {mcon size}
}

# Margins not met, each as name, reason and its row in signoff/pending
set unmet_margins {}
