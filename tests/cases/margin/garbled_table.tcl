# Margin table whose rule list is never closed

set margin_rules {
    li.3   spacing  0.17  0.02  {li1 to li1}

set unmet_margins {}
