"""Design scripts of the stage-one MDAC."""
