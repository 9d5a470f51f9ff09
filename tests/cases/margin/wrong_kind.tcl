# Margin table that calls the li1 spacing rule an enclosure

set margin_rules {
    li.3   enclosure  0.17  0.01  {li1 to li1}
}

set kit_sizes {
    licon.1  0.17  {licon size}
    mcon.1   0.17  {mcon size}
}

set unmet_margins {}
