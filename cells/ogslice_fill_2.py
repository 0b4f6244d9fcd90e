GENERATOR = "fill"

PARAMETERS = {
    "sites": 2,
}
