"""sibrailsizer: sizing and views of the sib_ldo regulator."""
