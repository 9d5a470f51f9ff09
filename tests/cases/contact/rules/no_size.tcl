# rule       kind       kit   margin  what
set margin_rules {
    licon.2    spacing    0.17   0.02  {contact spacing}
    licon.5a   enclosure  0.04   0.01  {diffusion enclosure of contact}
    licon.5b   spacing    0.06   0.02  {tap contact to butting diffusion}
    licon.5c   enclosure  0.06   0.01  {diffusion enclosure of contact in one direction}
    licon.7    enclosure  0.12   0.01  {tap enclosure of contact in one direction}
    licon.8    enclosure  0.05   0.01  {poly enclosure of gate contact}
    licon.8a   enclosure  0.08   0.01  {poly enclosure of gate contact in one direction}
    {licon.9 + psdm.5a}  spacing  0.235  0.02  {gate contact to p-diffusion}
    licon.11   spacing    0.05   0.02  {diffusion contact to standard cell gate}
    licon.14   spacing    0.19   0.02  {gate contact to diffusion}
    mcon.2     spacing    0.19   0.02  {mcon spacing}
    met1.4     enclosure  0.03   0.01  {met1 enclosure of mcon}
    met1.5     enclosure  0.06   0.01  {met1 enclosure of mcon in one direction}
}

set kit_sizes {
    licon.1  0.17  {licon size}
}

set unmet_margins {}
