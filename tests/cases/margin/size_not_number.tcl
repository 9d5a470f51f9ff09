# Margin table whose licon size is no number

set margin_rules {
    li.3   spacing  0.17  0.02  {li1 to li1}
}

set kit_sizes {
    licon.1  0.17um  {licon size}
    mcon.1   0.17    {mcon size}
}

set unmet_margins {}
