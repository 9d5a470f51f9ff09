# Margin table that takes the mcon spacing rule for a size

set margin_rules {
    li.3   spacing  0.17  0.02  {li1 to li1}
}

set kit_sizes {
    licon.1  0.17  {licon size}
    mcon.2   0.19  {mcon to mcon}
}

set unmet_margins {}
