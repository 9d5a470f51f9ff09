# Margin table that gives mcon.1 a size the tech does not have

set margin_rules {
    li.3   spacing  0.17  0.02  {li1 to li1}
}

set kit_sizes {
    licon.1  0.17  {licon size}
    mcon.1   0.18  {mcon size}
}

set unmet_margins {}
