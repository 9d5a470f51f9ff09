# Margin table that gives li.3 a kit value the tech does not have

set margin_rules {
    li.3   spacing  0.18  0.02  {li1 to li1}
}

set kit_sizes {
    licon.1  0.17  {licon size}
    mcon.1   0.17  {mcon size}
}

set unmet_margins {}
