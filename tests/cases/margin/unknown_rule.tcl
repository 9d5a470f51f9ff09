# Margin table with a made-up rule, li.99, that the kit's tech does not have

set margin_rules {
    li.3   spacing  0.17  0.02  {li1 to li1}
    li.99  spacing  0.17  0.02  {made-up rule}
}

set kit_sizes {
    licon.1  0.17  {licon size}
    mcon.1   0.17  {mcon size}
}

set unmet_margins {}
