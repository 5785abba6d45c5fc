# limits without a corner list
kind = "analog"
