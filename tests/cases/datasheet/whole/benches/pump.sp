* pump bench, a stand-in for the datasheet tests
.end
