/* no cells */
library ("kit_reference__ff_n40C_1v95") {
}
