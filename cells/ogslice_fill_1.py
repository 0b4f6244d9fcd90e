GENERATOR = "fill"

PARAMETERS = {
    "sites": 1,
}
