# Margin table that lists the mcon size twice

set margin_rules {
    li.3   spacing  0.17  0.02  {li1 to li1}
}

set kit_sizes {
    mcon.1   0.17  {mcon size}
    licon.1  0.17  {licon size}
    mcon.1   0.17  {mcon size}
}

set unmet_margins {}
