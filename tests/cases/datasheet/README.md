# Datasheet test inputs

Every file here is synthetic and made by hand for tests/test_datasheet.py and for trying `make datasheet` before the model exists. synthetic_model_records.json has the layout of build/model/records.json, with normal draws of made-up mean and sigma, and its run field says that it is not a model run. None of these numbers come from a simulation or from the model.
