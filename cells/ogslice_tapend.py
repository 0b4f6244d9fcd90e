GENERATOR = "tapend"

PARAMETERS = {
    "sites": 3,
}
