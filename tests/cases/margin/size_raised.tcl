# Margin table that lists li.3 both as a rule to raise and as a kit size

set margin_rules {
    li.3   spacing  0.17  0.02  {li1 to li1}
}

set kit_sizes {
    licon.1  0.17  {licon size}
    li.3     0.17  {li1 to li1}
}

set unmet_margins {}
