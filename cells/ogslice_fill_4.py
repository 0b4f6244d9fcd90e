GENERATOR = "fill"

PARAMETERS = {
    "sites": 4,
}
