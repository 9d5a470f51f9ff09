# Margin table with a made-up size, licon.99, that the kit's tech does not have

set margin_rules {
    li.3   spacing  0.17  0.02  {li1 to li1}
}

set kit_sizes {
    licon.1   0.17  {licon size}
    licon.99  0.17  {made-up size}
}

set unmet_margins {}
